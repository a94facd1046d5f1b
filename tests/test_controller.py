import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "controller")
BENCHES = os.path.join(ROOT, "benches", "controller")
RTL = os.path.join(ROOT, "ip", "cbsc_ctrl.sv")


def load(name):
    spec = importlib.util.spec_from_file_location(f"controller_{name}", os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


icarus = load("icarus")
flow = load("flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# figures of the Icarus benches

def test_bench_figure_known_answer():
    assert icarus.read_figure(case("bench_good.log"), "failures") == 1
    assert icarus.read_figure(case("reset_good.log"), "unknown_outputs") == 10


def test_bench_figure_must_be_last():
    with pytest.raises(icarus.RunError):
        icarus.read_figure(case("bench_good.log"), "resets")
    with pytest.raises(icarus.RunError):
        icarus.read_figure(case("reset_good.log"), "failures")


def test_bench_figure_garbled_or_unfinished():
    with pytest.raises(icarus.RunError):
        icarus.read_figure(case("bench_garbled.log"), "failures")
    with pytest.raises(icarus.RunError):
        icarus.read_figure(case("bench_unfinished.log"), "failures")
    with pytest.raises(icarus.RunError):
        icarus.read_figure("", "failures")


@pytest.mark.parametrize("bench, figure", [("no_figure.sv", "failures"), ("unfinished.sv", "failures")])
def test_runner_fails_without_a_whole_run(tmp_path, capsys, bench, figure):
    status = icarus.main([os.path.join(CASES, bench), figure, "--work", str(tmp_path)])
    assert status != 0
    assert " = " not in capsys.readouterr().out


# reset test against a register left out of the reset branch

def reset_figure(rtl, work):
    log = icarus.run(os.path.join(BENCHES, "cbsc_ctrl_reset.sv"), "unknown_outputs", rtl, work)
    return icarus.read_figure(log, "unknown_outputs")


def test_reset_test_passes_the_controller(tmp_path):
    assert reset_figure(RTL, tmp_path) == 0


def test_reset_test_catches_a_register_missing_from_reset(tmp_path):
    with open(RTL) as handle:
        source = handle.read()
    line = re.compile(r"^\s*code\s*<= 10'd0;\n", re.MULTILINE)
    assert len(line.findall(source)) == 1
    broken = tmp_path / "cbsc_ctrl.sv"
    broken.write_text(line.sub("", source))
    assert reset_figure(broken, tmp_path) >= 10


# figures of the flow

def test_drc_count_known_answer():
    assert flow.read_drc(case("route_metrics.json")) == 3
    assert flow.read_drc('{"detailedroute__route__drc_errors": 0}') == 0


def test_drc_count_missing_or_garbled():
    for name in ("route_metrics_no_count.json", "route_metrics_cut.json"):
        with pytest.raises(flow.FlowError):
            flow.read_drc(case(name))
    with pytest.raises(flow.FlowError):
        flow.read_drc('{"detailedroute__route__drc_errors": -1}')
    with pytest.raises(flow.FlowError):
        flow.read_drc("[]")


def test_slack_known_answer():
    slack = flow.read_slack(case("slack_slow.log"))
    assert slack["setup_slack_ns"] == pytest.approx(96.8125)
    assert slack["hold_slack_ns"] == pytest.approx(0.4375)


def test_slack_missing_garbled_or_repeated():
    for name in ("slack_garbled.log", "slack_twice.log"):
        with pytest.raises(flow.FlowError):
            flow.read_slack(case(name))
    with pytest.raises(flow.FlowError):
        flow.read_slack("")


def test_worst_slack_in_both_orders():
    slow = flow.read_slack(case("slack_slow.log"))
    fast = flow.read_slack(case("slack_fast.log"))
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst(per_corner)
        assert worst["setup_slack_ns"] == pytest.approx(96.8125)
        assert worst["hold_slack_ns"] == pytest.approx(0.0625)
    with pytest.raises(flow.FlowError):
        flow.worst({})
