include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "filter"
deck = "filter.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = ["swbank"]

[[bench]]
name = "gates"
deck = "gates.sp"

[[spec]]
name = "gap"
figure = "gates.gap_ps"
max = 25.0
unit = "ps"
corners = ["ss_hot"]
samples = 2
reason = "judged where the gap is largest"
about = "Largest gap between switch gates"
