# Limits of a tiny configuration for the datasheet's tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "loss"
figure = "filter.il_db"
max = 4.0
unit = "dB"
about = "Insertion loss"

[[spec]]
name = "rejection"
figure = "filter.rej_db"
min = 18.0
unit = "dB"
about = "Rejection"

[[spec]]
name = "band"
figure = "model.bw_mhz"
min = 5.0
max = 20.0
unit = "MHz"
about = "3 dB bandwidth"
