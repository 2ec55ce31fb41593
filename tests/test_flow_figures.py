import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
INPUTS = {
    "--route": "route.json",
    "--final": "final.json",
    "--corners": "corner_slack.rpt",
    "--drc": "drc.lyrdb",
    "--times": "flow_time.txt",
}


def copy_cases(folder):
    for name in INPUTS.values():
        shutil.copy(CASES / name, folder / name)


def run(folder, **replaced):
    arguments = [sys.executable, str(SCRIPT)]
    for option, name in INPUTS.items():
        arguments += [option, str(folder / replaced.get(option.strip("-"), name))]
    result = subprocess.run(arguments, capture_output=True, text=True)
    return result.returncode, result.stdout


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def set_slack(folder, slack):
    """Write a corner report and the matching worst slack of the flow's metrics."""
    text = "".join(f"{corner} {check} {value}\n" for (corner, check), value in slack.items())
    (folder / "corner_slack.rpt").write_text(text)
    final = json.loads((folder / "final.json").read_text())
    for check in ("setup", "hold"):
        final[f"finish__timing__{check}__ws"] = min(v for (c, k), v in slack.items() if k == check)
    (folder / "final.json").write_text(json.dumps(final))


def test_known_case(tmp_path):
    copy_cases(tmp_path)
    code, stdout = run(tmp_path)
    assert code == 0
    assert stdout.splitlines() == [
        "routing_violations = 2",
        "drc_violations = 3",
        "antenna_violations = 1",
        "violations = 6",
        "setup_slack_slow_ns = 1.5000",
        "hold_slack_slow_ns = 0.1250",
        "setup_slack_fast_ns = 2.0625",
        "hold_slack_fast_ns = -0.2500",
        "worst_slack_ns = -0.2500",
        "cells = 412",
        "cell_area_um2 = 5120",
        "core_area_um2 = 14400",
        "flow_wall_s = 311",
        "flow_cpu_s = 553",
    ]


def test_clean_layout(tmp_path):
    copy_cases(tmp_path)
    shutil.copy(CASES / "clean.lyrdb", tmp_path / "clean.lyrdb")
    code, stdout = run(tmp_path, drc="clean.lyrdb")
    assert code == 0
    assert figures(stdout)["drc_violations"] == "0"
    assert figures(stdout)["violations"] == "3"


@pytest.mark.parametrize("worst, slack", [
    ("-0.5000", {("slow", "setup"): 1.0, ("slow", "hold"): -0.5, ("fast", "setup"): 2.0, ("fast", "hold"): 0.125}),
    ("-0.5000", {("slow", "setup"): 1.0, ("slow", "hold"): 0.125, ("fast", "setup"): 2.0, ("fast", "hold"): -0.5}),
    ("-0.7500", {("slow", "setup"): -0.75, ("slow", "hold"): 0.25, ("fast", "setup"): 0.5, ("fast", "hold"): 0.125}),
    ("-0.7500", {("slow", "setup"): 0.5, ("slow", "hold"): 0.25, ("fast", "setup"): -0.75, ("fast", "hold"): 0.125}),
    ("0.0625", {("slow", "setup"): 0.0625, ("slow", "hold"): 0.25, ("fast", "setup"): 3.0, ("fast", "hold"): 0.125}),
    ("0.0625", {("slow", "setup"): 3.0, ("slow", "hold"): 0.125, ("fast", "setup"): 0.25, ("fast", "hold"): 0.0625}),
])
def test_worst_of_corners_and_checks(tmp_path, worst, slack):
    copy_cases(tmp_path)
    set_slack(tmp_path, slack)
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout)["worst_slack_ns"] == worst


def test_small_miss_never_prints_as_zero(tmp_path):
    copy_cases(tmp_path)
    set_slack(tmp_path, {("slow", "setup"): 1.0, ("slow", "hold"): -0.00002,
                         ("fast", "setup"): 2.0, ("fast", "hold"): 0.5})
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout)["worst_slack_ns"] == "-0.0001"


@pytest.mark.parametrize("name", list(INPUTS.values()))
def test_missing_input_fails(tmp_path, name):
    copy_cases(tmp_path)
    (tmp_path / name).unlink()
    code, stdout = run(tmp_path)
    assert code != 0
    assert stdout == ""


@pytest.mark.parametrize("name, text", [
    ("route.json", '{"detailedroute__route__drc_errors": 0'),
    ("route.json", '{"detailedroute__route__drc_errors": 0}'),
    ("route.json", '{"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}'),
    ("final.json", "[]"),
    ("corner_slack.rpt", "slow setup 1.5\nslow hold 0.125\nfast setup 2.0625\n"),
    ("corner_slack.rpt", "slow setup 1.5\nslow hold 0.125\nfast setup 2.0625\nfast hold n/a\n"),
    ("corner_slack.rpt", "slow setup 1.5\nslow hold 0.125\nfast setup 2.0625\nfast hold -0.25\nworst slack -0.25\n"),
    ("corner_slack.rpt", "slow setup 1.5\nslow hold 0.125\nslow hold 0.125\nfast setup 2.0625\nfast hold -0.25\n"),
    ("drc.lyrdb", "<?xml version='1.0'?>\n<report-database>\n <items>\n  <item>\n"),
    ("drc.lyrdb", "<?xml version='1.0'?>\n<report-database>\n <categories/>\n</report-database>\n"),
    ("drc.lyrdb", "<?xml version='1.0'?>\n<other>\n <categories/>\n <items/>\n</other>\n"),
    ("flow_time.txt", "wall_s 310.52\nsys_s 12.75\n"),
])
def test_garbled_input_fails(tmp_path, name, text):
    copy_cases(tmp_path)
    (tmp_path / name).write_text(text)
    code, stdout = run(tmp_path)
    assert code != 0
    assert stdout == ""


def test_untimed_corner_fails(tmp_path):
    copy_cases(tmp_path)
    set_slack(tmp_path, {("slow", "setup"): 1.0, ("slow", "hold"): 0.5,
                         ("fast", "setup"): 2.0, ("fast", "hold"): 1e30})
    code, stdout = run(tmp_path)
    assert code != 0
    assert stdout == ""


def test_corner_report_disagreeing_with_flow_fails(tmp_path):
    copy_cases(tmp_path)
    final = json.loads((tmp_path / "final.json").read_text())
    final["finish__timing__hold__ws"] = 0.125
    (tmp_path / "final.json").write_text(json.dumps(final))
    code, stdout = run(tmp_path)
    assert code != 0
    assert stdout == ""
