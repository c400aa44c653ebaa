# Figures of the stock OpenROAD flow bench

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "flow"))

import bench  # noqa: E402
from bench import FlowError, chained_delay_cells, figures  # noqa: E402

STAGES = "sky130hd/seq/base"
PLACES = {
    "seq_final.v": f"results/{STAGES}/6_final.v",
    "6_final.sdc": f"results/{STAGES}/6_final.sdc",
    "6_report.json": f"logs/{STAGES}/6_report.json",
    "report_commands.txt": f"logs/{STAGES}/6_report.log",
    "5_2_route.json": f"logs/{STAGES}/5_2_route.json",
    "5_route_drc.rpt": f"reports/{STAGES}/5_route_drc.rpt",
}
NETLIST = (CASES / "seq_final.v").read_text()


@pytest.fixture
def work(tmp_path):
    for case, place in PLACES.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return tmp_path


def edit(work, case, old, new):
    path = work / PLACES[case]
    text = path.read_text()
    assert old in text, f"{old!r} not in {case}"
    path.write_text(text.replace(old, new))


def set_metric(work, case, key, value):
    path = work / PLACES[case]
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def fails(work, words):
    print(f"expecting a failure on {words}", flush=True)
    with pytest.raises(FlowError, match=words):
        figures(work)


# Finished run

def test_figures(work):
    print("reading the case run", flush=True)
    assert figures(work) == {
        "setup_slack_ns": 4.13553,
        "hold_slack_ns": 0.189786,
        "route_violations": 2,
        "delay_cells": 5,
    }


def test_bench_prints_figures(work):
    print("running flow/bench.py --reuse on the case run", flush=True)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "flow/bench.py"), "--reuse", str(work)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 4.1355",
        "hold_slack_ns = 0.1898",
        "route_violations = 2",
        "delay_cells = 5",
    ]


def test_bench_prints_nothing_without_netlist(work):
    print("running flow/bench.py --reuse without a netlist", flush=True)
    (work / PLACES["seq_final.v"]).unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow/bench.py"), "--reuse"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(work)})
    assert result.returncode == 1
    assert result.stdout == ""
    assert "6_final.v" in result.stderr


# Delay chain

def test_chain_one_cell_short():
    print("chain with the middle cell removed", flush=True)
    text = NETLIST.replace(""" sky130_fd_sc_hd__clkdlybuf4s50_1 \\g_pch_delay[2].delay  (.A(\\run_delayed[2] ),
    .X(\\run_delayed[3] ));
""", "").replace(".A(\\run_delayed[3] )", ".A(\\run_delayed[2] )")
    assert text.count("g_pch_delay") == 4
    assert chained_delay_cells(text) == 4


def test_chain_tapped_early():
    print("pch gate fed from the fourth cell", flush=True)
    text = NETLIST.replace(".B(\\run_delayed[5] )", ".B(\\run_delayed[4] )")
    assert chained_delay_cells(text) == 4


def test_chain_resized_cell():
    print("chain with a resized cell", flush=True)
    text = NETLIST.replace("clkdlybuf4s50_1 \\g_pch_delay[2]", "clkdlybuf4s50_2 \\g_pch_delay[2]")
    assert chained_delay_cells(text) == 0


@pytest.mark.parametrize("short_first", [True, False])
def test_chain_longest_of_two(short_first):
    print(f"a two-cell chain beside the five, {'ahead' if short_first else 'behind'} in the text", flush=True)
    short = """ sky130_fd_sc_hd__clkdlybuf4s50_1 short_a (.A(net10),
    .X(short1));
 sky130_fd_sc_hd__clkdlybuf4s50_1 short_b (.A(short1),
    .X(short2));
"""
    text = NETLIST.replace(" sky130_fd_sc_hd__nor2_1 _2_ (.A(net6),", " sky130_fd_sc_hd__nor3_1 _2_ (.A(net6),\n    .C(short2),")
    anchor = " sky130_fd_sc_hd__clkdlybuf4s50_1 \\g_pch_delay[0]" if short_first else "endmodule"
    assert anchor in text
    text = text.replace(anchor, short + anchor)
    assert chained_delay_cells(text) == 5
    assert chained_delay_cells(text.replace(".B(\\run_delayed[5] )", ".B(net6)")) == 2


def test_chain_from_another_signal():
    print("chain fed from EN", flush=True)
    text = NETLIST.replace(".A(net10)", ".A(net1)")
    assert chained_delay_cells(text) == 0


def test_chain_through_assign():
    print("run port behind an assign", flush=True)
    text = NETLIST.replace(".X(run));", ".X(run_port));").replace(
        "endmodule", " assign run = run_port;\nendmodule")
    assert chained_delay_cells(text) == 5


def test_chain_garbled():
    for name, text in [
        ("truncated", NETLIST[: len(NETLIST) // 2]),
        ("unknown token", NETLIST.replace(".B(net2),", ".B(net2) # ,")),
        ("no run port", NETLIST.replace("    run,\n", "")),
        ("other module", NETLIST.replace("module seq", "module seq_top")),
        ("empty", ""),
    ]:
        print(f"garbled netlist: {name}", flush=True)
        with pytest.raises(FlowError):
            chained_delay_cells(text)


# Reports

def test_missing_reports(work):
    for case in PLACES:
        print(f"missing {case}", flush=True)
        path = work / PLACES[case]
        saved = path.read_bytes()
        path.unlink()
        with pytest.raises(FlowError, match="missing"):
            figures(work)
        path.write_bytes(saved)


def test_garbled_metrics(work):
    edit(work, "6_report.json", '"finish__timing__hold__ws": 0.189786,', '"finish__timing__hold__ws": 0.18,,')
    fails(work, "not JSON")


@pytest.mark.parametrize("value, words", [
    (None, "not a number"),
    ("0.19", "not a number"),
    (True, "not a number"),
    (1e30, "no constrained path"),
])
def test_unreadable_slack(work, value, words):
    set_metric(work, "6_report.json", "finish__timing__hold__ws", value)
    fails(work, words)


def test_missing_slack(work):
    edit(work, "6_report.json", '"finish__timing__setup__ws"', '"finish__timing__setup__tns_other"')
    fails(work, "no finish__timing__setup__ws")


def test_route_violations_disagree(work):
    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 1)
    fails(work, "lists 2 violations, the metrics 1")


def test_route_violations_none(work):
    print("clean route with an empty report", flush=True)
    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 0)
    (work / PLACES["5_route_drc.rpt"]).write_text("")
    assert figures(work)["route_violations"] == 0


def test_route_violations_not_a_count(work):
    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 1.5)
    fails(work, "not a count")


def test_derate_missing(work):
    edit(work, "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    fails(work, "late")


def test_derate_wrong(work):
    edit(work, "6_final.sdc", "-early 0.9500", "-early 0.9000")
    fails(work, "early")


def test_corner_missing(work):
    edit(work, "report_commands.txt", "read_liberty -corner fast", "read_liberty")
    fails(work, "fast corner")
