# Power-down current and node-level figures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import pd, report, wave  # noqa: E402

US = 1e-6
PS = 1e-12
VDD = 1.98


def uneven(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_pd(path, current, nodes, stop=50 * US):
    """Write a power-down table.

    current is the mean idd in the last 10 us, made of two halves of 1.2 and
    0.8 times it, after 500 uA while running. nodes maps a name to its distance
    from the nearer rail in the last 10 us (negative for the VDD side), after
    0.9 V while running.
    """
    start = stop - 10 * US
    # Add points 1 ps before each step, so that the interpolated table steps too.
    time = np.union1d(uneven(stop, 0.5 * US), [start - PS, start, start + 5 * US - PS, start + 5 * US])
    time = time[time >= 0]
    late = time >= start
    columns = {"vdd": np.full_like(time, VDD)}
    columns["idd"] = np.where(late, np.where(time < start + 5 * US, 1.2, 0.8) * current, 500e-6)
    for name, distance in nodes.items():
        level = distance if distance >= 0 else VDD + distance
        columns[name] = np.where(late, level, 0.9)
    wave.write(path, time, columns)


def run_module(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.pd", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def measure(monkeypatch, capsys, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = report.run("meas.pd", pd.main, list(args))
    captured = capsys.readouterr()
    print(earlier + captured.out, end="")
    assert status == 0, captured.err
    lines = captured.out.splitlines()
    assert lines[0].startswith("reading") and "=" not in lines[0]
    assert lines[1].startswith("#")
    values = {}
    for line in lines[2:]:
        name, number = line.split(" = ")
        values[name] = float(number)
    assert sorted(values) == ["idd_ua", "node_rail_mv"]
    return values, lines[1]


# figures

@pytest.mark.parametrize("names", [("pd_ff.txt", "pd_ss.txt"), ("pd_ss.txt", "pd_ff.txt")])
def test_worst_of_files(tmp_path, monkeypatch, capsys, names):
    print(f"larger current in {names[0]}, worst node in {names[1]}")
    write_pd(tmp_path / names[0], 3.1e-6, {"n_a": 0.02, "n_b": -0.03})
    write_pd(tmp_path / names[1], 2.5e-6, {"n_c": 0.01, "n_d": -0.05, "n_e": 0.0})
    values, worst = measure(monkeypatch, capsys, tmp_path, "--files", "pd_*.txt")
    assert values["idd_ua"] == pytest.approx(3.1, rel=1e-6)
    assert values["node_rail_mv"] == pytest.approx(50, rel=1e-6)
    assert worst == f"# worst node n_d in {names[1]}"


def test_node_crossing_mid_rail(tmp_path, monkeypatch, capsys):
    print("node ramping from VSS to VDD over the window, on sparse samples")
    time = np.array([0, 3.3, 4.0, 7.7, 8.9, 11.6, 12.4, 14.0, 14.5]) * US
    wave.write(tmp_path / "pd_tt.txt", time,
               {"vdd": np.full(9, VDD), "idd": np.full(9, -1e-6),
                "n_ramp": np.interp(time, [4 * US, 14 * US], [0, VDD]),
                "n_low": np.full(9, 0.001)})
    values, worst = measure(monkeypatch, capsys, tmp_path, "--files", "pd_tt.txt", "--last", "10.5e-6")
    expected = VDD / 4 * 10 / 10.5
    assert values["node_rail_mv"] == pytest.approx(1e3 * expected, rel=1e-6)
    assert values["idd_ua"] == pytest.approx(-1, rel=1e-6)
    assert worst == "# worst node n_ramp in pd_tt.txt"


# refusals

def check_refusal(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert " = " not in result.stdout


def test_refuses_no_files(tmp_path):
    print("refusing an empty run folder")
    check_refusal(run_module(tmp_path, "--files", "pd_*.txt"), "no file matches pd_*.txt")


def test_refuses_garbled_line(tmp_path):
    print("refusing a garbled line")
    write_pd(tmp_path / "pd_1.txt", 2e-6, {"n_a": 0.01})
    path = tmp_path / "pd_1.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-", "e*", 1)
    path.write_text("\n".join(lines) + "\n")
    check_refusal(run_module(tmp_path, "--files", "pd_*.txt"), "line 21 has a field that is not a number")


def test_refuses_missing_column(tmp_path):
    print("refusing a table without idd")
    time = uneven(50 * US, US)
    wave.write(tmp_path / "pd_1.txt", time, {"vdd": time, "i(vdd)": time, "n_a": time})
    check_refusal(run_module(tmp_path, "--files", "pd_*.txt"), "pd_1.txt: no column 'idd'")


def test_refuses_no_nodes(tmp_path):
    print("refusing a table without node columns")
    time = uneven(50 * US, US)
    wave.write(tmp_path / "pd_1.txt", time, {"vdd": time, "idd": time, "net_a": time})
    check_refusal(run_module(tmp_path, "--files", "pd_*.txt"), "no node columns")


def test_refuses_short_record(tmp_path):
    print("refusing 8 us of record")
    write_pd(tmp_path / "pd_1.txt", 2e-6, {"n_a": 0.01})
    write_pd(tmp_path / "pd_2.txt", 2e-6, {"n_a": 0.01}, stop=8 * US)
    check_refusal(run_module(tmp_path, "--files", "pd_*.txt"), "pd_2.txt: record of 8e-06 s is shorter than --last")
