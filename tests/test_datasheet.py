# Datasheet rows from a sign-off run

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/tiny.toml"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

# worst entry and status of each row in the case run
EXPECTED = {
    "loss": ("tt", 3.5, "met"),
    "rejection": ("ss_hot", 17.2, "missed"),
    "band": ("ss_hot", 5.6, "met"),
    "gap": ("ss_hot sample 2", 30.0, "pending"),
}


def judged(values):
    config = datasheet.load_config(CONFIG)
    figures = datasheet.read_values(values, config)
    pending = datasheet.read_pending(CASES / "pending")
    return {row["name"]: datasheet.judge(config, row, figures, pending) for row in config["rows"]}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_and_status(tmp_path, order):
    # write the values in both orders, so that the worst comes first in one of them
    lines = (CASES / "run" / "spec" / "values.csv").read_text().splitlines()
    if order == "reversed":
        lines = lines[:1] + lines[:0:-1]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")

    results = judged(values)
    for name, (where, value, status) in EXPECTED.items():
        least = results[name]["worst"]
        print(f"{order}: {name} worst {least[-1]:g} at {least[0]}, {results[name]['status']}")
        assert least[0] == where and least[-1] == pytest.approx(value)
        assert results[name]["status"] == status
    assert datasheet.cell(results["gap"]["row"], results["gap"]["cells"]["ss_hot"]) == "30, worst of 2 samples"
    assert datasheet.cell(results["gap"]["row"], results["gap"]["cells"]["tt"]) == "–"


@pytest.mark.parametrize("run", ["missing", "garbled"])
def test_bad_values_fail(tmp_path, run):
    folder = tmp_path / run
    if run == "garbled":
        shutil.copytree(CASES / "garbled", folder)
    else:
        folder.mkdir()
    out = tmp_path / "datasheet.md"

    # both the reader and the command refuse it
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(folder / "spec" / "values.csv", datasheet.load_config(CONFIG))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(folder), "--run",
                           "tests at commit 0123abc", "--config", CONFIG, "--pending", "tests/cases/datasheet/pending",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"{run}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0 and "values.csv" in done.stderr
    assert not out.exists()


POWERUP_CONFIG = {"path": "tests/cases/datasheet/powerup", "rows": [{"name": "il_320", "max": 4.0}]}


def test_powerup_words():
    # the wait and the early EN both appear, each with its command
    start = datasheet.powerup("tests/cases/datasheet/powerup/good.csv", POWERUP_CONFIG)
    words = datasheet.powerup_words(start)
    print(words)
    assert "keep EN low for at least 1 ms" in words and "can miss 4 dB at ff_hot" in words
    assert "3.52 dB (`signoff sim wait`)" in words and "4.16 dB (`signoff sim early`)" in words
    assert datasheet.seconds_words("2u") == "2 µs" and datasheet.seconds_words("0.8u") == "800 ns"


@pytest.mark.parametrize("case", ["early_holds", "wait_misses", "failed"])
def test_powerup_refuses(case):
    # a table whose runs would make the datasheet's words false, or that holds a failed run
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.powerup(f"tests/cases/datasheet/powerup/{case}.csv", POWERUP_CONFIG)
    print(f"{case}: {error.value}")
