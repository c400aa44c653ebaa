# Finger merge of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def run(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)], capture_output=True, text=True)
    return done, output


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("XM")]


def field(device, name):
    return float(next(item.split("=")[1] for item in device if item.startswith(name + "=")))


def test_fingers_written_both_ways_merge_into_one(tmp_path):
    done, output = run(tmp_path, """* cell
.subckt cell A G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15
X1 S G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=0.5 ps=2 w=5 l=0.15
X2 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15
C0 A VSS 1e-15
.ends cell
""")
    assert done.returncode == 0, done.stderr
    merged = devices(output)
    assert len(merged) == 1
    device = merged[0]
    assert device[1:5] == ["A", "G", "S", "VSS"]
    assert field(device, "w") == pytest.approx(15)
    assert field(device, "nf") == 3

    # Areas follow the net, whichever way round each finger was written
    assert field(device, "ad") == pytest.approx(1 + 0.5 + 1)
    assert field(device, "as") == pytest.approx(3 + 2 + 3)
    assert field(device, "pd") == pytest.approx(4 + 2 + 4)
    assert field(device, "ps") == pytest.approx(8 + 6 + 8)
    assert "C0 A VSS 1e-15" in output.read_text()


def test_devices_on_other_gates_or_lengths_stay_apart(tmp_path):
    done, output = run(tmp_path, """* cell
.subckt cell A G1 G2 S VSS
X0 A G1 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 A G2 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15
X2 A G2 S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
.ends cell
""")
    assert done.returncode == 0, done.stderr
    widths = sorted(field(device, "w") for device in devices(output))
    assert widths == [3, 3, 5]


@pytest.mark.parametrize("text", [
    "* cell\n.subckt cell A G S VSS\nX0 A G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends cell\n",
    "* cell\n.subckt cell A G S VSS\nX0 A G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15 mult=2\n.ends cell\n",
    "* cell\n.subckt cell A G S VSS\nX0 A G VSS sky130_fd_pr__nfet_01v8\n.ends cell\n",
    "* no subcircuit here\n",
])
def test_garbled_netlists_fail(tmp_path, text):
    done, output = run(tmp_path, text)
    assert done.returncode != 0
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
