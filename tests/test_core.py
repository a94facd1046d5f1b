import os
import subprocess
import sys

import pytest

from measure.core import path_curves, ratios, read_tagged, ron_figures, worst
from measure.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_core(case, mode):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, "-m", "measure.core", mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# C2/C1

def test_ratio_known_answer():
    result = ratios([["a", "c1", 0.4], ["a", "c2", 0.404], ["b", "c1", 0.5], ["b", "c2", 0.49]])
    assert result["a"] == pytest.approx(1.01)
    assert result["b"] == pytest.approx(0.98)


def test_ratio_is_c2_over_c1_not_its_inverse():
    result = ratios([["a", "c2", 0.2], ["a", "c1", 0.4], ["b", "c2", 0.4], ["b", "c1", 0.2]])
    assert result["a"] == pytest.approx(0.5)
    assert result["b"] == pytest.approx(2.0)


def test_ratio_refuses_missing_or_bad_swing():
    with pytest.raises(RecordError):
        ratios([["a", "c1", 0.4], ["a", "c2", 0.4], ["b", "c1", 0.4]])
    with pytest.raises(RecordError):
        ratios([["a", "c1", 0.4], ["a", "c2", -0.4], ["b", "c1", 0.4], ["b", "c2", 0.4]])
    with pytest.raises(RecordError):
        ratios([["a", "c3", 0.4]])


def test_ratio_command_prints_worst_error():
    done = run_core("core_ratio", "ratio")
    assert done.returncode == 0, done.stderr
    assert "c2_over_c1_a = 1.010000" in done.stdout
    assert "c2_over_c1_b = 0.980000" in done.stdout
    assert "ratio_error_pct = 2.0000" in done.stdout


# switch resistance

def test_worst_over_sweep_and_at_use_level():
    curve = [(0.4, 300.0), (0.9, 900.0), (1.4, 600.0)]
    assert worst(curve, "load") == 900.0
    assert worst(curve, "refp") == 600.0
    assert worst(curve, "refn") == 300.0
    assert worst(list(reversed(curve)), "load") == 900.0


def test_worst_refuses_short_sweep():
    with pytest.raises(RecordError):
        worst([(0.4, 1.0), (0.9, 2.0)], "load")
    with pytest.raises(RecordError):
        worst([(0.4, 1.0), (1.0, 2.0), (1.4, 3.0)], "vcm")


def test_load_figure_takes_the_worse_pair_in_both_orders():
    log = os.path.join(CASES, "core_ron", "run.log")
    figures = ron_figures(path_curves(read_tagged(log, "ron", 3)))
    assert figures["load_ohm"] == 5000
    assert figures["refp_ohm"] == pytest.approx(1220)
    assert figures["refn_ohm"] == pytest.approx(1300)
    swapped = {"load_a": [(0.4, 2000.0), (1.4, 10.0)], "load_b": [(0.4, 20.0), (1.4, 30.0)]}
    for path in ("xfer_a", "vin_a", "refp_a", "refp_b", "refn_a", "refn_b", "vcm_a", "vcm_b",
                 "top_a", "top_b", "bit_vin", "bit_vout"):
        swapped[path] = [(0.4, 1.0), (0.9, 1.0), (1.4, 1.0)]
    swapped["load_a"].append((0.9, 1.0))
    swapped["load_b"].append((0.9, 1.0))
    assert ron_figures(swapped)["load_ohm"] == 2000.0


def test_ron_refuses_missing_path_and_bad_value():
    with pytest.raises(RecordError):
        ron_figures({"load_a": [(0.4, 1.0), (1.4, 1.0)]})
    with pytest.raises(RecordError):
        path_curves([["load_a", "0.9", -5.0]])


def test_ron_command_prints_figures():
    done = run_core("core_ron", "ron")
    assert done.returncode == 0, done.stderr
    assert "load_ohm = 5000.0" in done.stdout


def test_garbled_or_missing_log_fails_without_figures():
    done = run_core("core_garbled", "ron")
    assert done.returncode != 0
    assert "=" not in done.stdout
    done = run_core("no_such_case", "ratio")
    assert done.returncode != 0
    assert done.stdout == ""
    done = run_core("core_ron", "noise")
    assert done.returncode != 0
