import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

README = """# Converter

<!-- results: written by doc/datasheet.py (make datasheet) -->
old table
<!-- results: end -->

Text after the table.
"""


def setup_case(tmp_path):
    """A copy of the sign-off and record cases, and a README with the results marks."""
    shutil.copytree(os.path.join(CASE, "signoff"), tmp_path / "signoff")
    shutil.copytree(os.path.join(CASE, "records"), tmp_path / "records")
    (tmp_path / "out").mkdir()
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def run(folder, *extra):
    command = [sys.executable, SCRIPT, "--signoff", str(folder / "signoff"), "--records", str(folder / "records"),
               "--trace", os.path.join(CASE, "timing_trace.txt"), "--out", str(folder / "out"),
               "--readme", str(folder / "README.md"), "--tables-only", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def assert_fails(folder, words):
    result = run(folder)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (folder / "out" / "datasheet.md").exists()
    assert (folder / "README.md").read_text() == README


# whole script

def test_known_lines(tmp_path):
    folder = setup_case(tmp_path)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    readme = (folder / "README.md").read_text()
    assert ("| Staircase at every corner | at most 3 LSB | 0 (tt), 0.726 (ss_cold), 0.607 (ff_hot) LSB | "
            "`staircase` | met on the schematic |") in readme
    assert ("| Threshold comparator offset, mismatch samples | at most 3 mV | 3.225 mV, worst of 5 samples (tt) | "
            "`block_tdc_offset` | missed on the schematic |") in readme
    assert readme.startswith("# Converter\n") and readme.endswith("Text after the table.\n")
    assert "old table" not in readme
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert ("| Margin from S to the next edge | at least 100 | 349.7 | 177.8 | 400.9 | ns | `staircase` | schematic "
            "| met on the schematic |") in sheet
    assert "| vrp | input | upper threshold of the bit comparators | 1.025 V | 10 kOhm |" in sheet
    assert "| ibias | input | bias current into the pin, mirrored to the ramps and the comparator | 2 uA |" in sheet
    assert "measures 11,039 um2" in sheet
    assert "{{" not in sheet


def test_controller_rows_say_they_ran_no_transistors(tmp_path):
    """The controller's figures come from Icarus and the routed flow, whatever netlist signoff records."""
    folder = setup_case(tmp_path)
    assert run(folder).returncode == 0
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert "| Controller bench failures | at most 0 | 0 |  |  |  | `controller_bench` | RTL simulation | met |" in sheet
    assert ("| Controller setup slack | at least 0 | 90.43 |  |  | ns | `controller_flow` | routed gate netlist "
            "| met |") in sheet
    assert ("| Mean analog supply current | at most 90 | 67.47 |  |  | uA | `supply_current` | schematic "
            "| met on the schematic |") in sheet
    readme = (folder / "README.md").read_text()
    assert "| Controller bench failures | at most 0 | 0 (tt) | `controller_bench` (RTL simulation) | met |" in readme
    assert ("| Controller setup slack | at least 0 ns | 90.43 (tt) ns | `controller_flow` (routed gate netlist) "
            "| met |") in readme
    assert "| Controller outputs unknown after reset | at most 0 |  |  | not measured |" in readme


def test_power_and_figure_of_merit(tmp_path):
    """67.4696 uA at 1.8 V is 121.4 uW; at 100 kS/s and 9.5 bits that is 121.4e-6 / (1e5 * 724.1) = 1.68 pJ."""
    folder = setup_case(tmp_path)
    assert run(folder).returncode == 0
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert "| Power | 121.4 uW (avdd, 67.47 uA at 1.8 V, tt) | 2.5 mW |" in sheet
    assert "| Figure of merit | 1.68 pJ/step | 0.8 pJ/step |" in sheet
    assert "| Sampling rate | 100 kS/s | 7.9 MS/s |" in sheet
    assert "| tt | +0.40 / -0.40 | +0.05 / -0.00 | 59.0 | 59.4 | 70.0 | 9.50 |" in sheet


def test_failed_and_missing_records_are_said(tmp_path):
    folder = setup_case(tmp_path)
    assert run(folder).returncode == 0
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert "ss_cold linearity (no measurement set at ss_cold)" in sheet
    assert "ff_hot spectrum (no record)" in sheet
    for name in os.listdir(folder / "records"):
        os.remove(folder / "records" / name)
    assert run(folder).returncode == 0
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert "The model has written no record yet" in sheet
    assert "| Figure of merit | not computed (no model spectrum) | 0.8 pJ/step |" in sheet


# inputs that must fail

def test_missing_values_fail(tmp_path):
    folder = setup_case(tmp_path)
    os.remove(folder / "signoff" / "cbsc_adc" / "spec" / "values.csv")
    assert_fails(folder, "values.csv")


def test_missing_core_run_fails(tmp_path):
    folder = setup_case(tmp_path)
    os.remove(folder / "signoff" / "cbsc_core" / "report.json")
    assert_fails(folder, "report.json")


@pytest.mark.parametrize("old, new, words", [
    ("row,where,value,unit,netlist", "row,where,value,netlist,unit", "header"),
    ("staircase_corners,ss_cold,0.726,LSB", "staircase_corners,ss_cold,0.7x6,LSB", "not a number"),
    ("staircase_corners,ss_cold,0.726,LSB", "staircase_corners,ss_cold,0.726,mV", "unit"),
    ("staircase_corners,ss_cold", "staircase_corner,ss_cold", "not in the configuration"),
    ("staircase_corners,ss_cold", "staircase_corners,ss_hot", "not a corner"),
    ("0.726,LSB,schematic", "0.726,LSB", "fields"),
    ("0.726,LSB,schematic", "0.726,LSB,drawn", "netlist"),
])
def test_garbled_values_fail(tmp_path, old, new, words):
    folder = setup_case(tmp_path)
    path = folder / "signoff" / "cbsc_adc" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_fails(folder, words)


@pytest.mark.parametrize("name, old, new, words", [
    ("tt_linearity.txt", "# columns = code inl_lsb dnl_lsb", "# columns = code dnl_lsb inl_lsb", "columns"),
    ("tt_linearity.txt", "# inl_max_lsb = 0.4", "# inl_max_lsb = 0.5", "inl_max_lsb"),
    ("tt_linearity.txt", "# method = ", "# way = ", "method"),
    ("tt_linearity.txt", "\n5 ", "\n5 0.1 ", "columns where"),
    ("tt_spectrum.txt", "# input_hz = 10351.5625", "# input_hz = 20703.125", "largest bin"),
    ("tt_spectrum.txt", "# enob = 9.5", "# enob = nine", "not a number"),
    ("tt_spectrum.txt", "# corner = tt", "# corner = ff_hot", "corner"),
    ("tt_spectrum.txt", "# fs_hz = 100000", "# fs_hz = 1000000", "fs"),
])
def test_garbled_records_fail(tmp_path, name, old, new, words):
    folder = setup_case(tmp_path)
    path = folder / "records" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert_fails(folder, words)


def test_readme_without_marks_fails(tmp_path):
    folder = setup_case(tmp_path)
    (folder / "README.md").write_text("# Converter\n")
    result = run(folder)
    assert result.returncode != 0
    assert "marks" in result.stderr
    assert (folder / "README.md").read_text() == "# Converter\n"


# parts

def test_worst_in_either_order():
    most = {"max": 3}
    least = {"min": 100}
    both = {"min": -5, "max": 5}
    entries = [{"value": v} for v in (0.821, 0.786, 0.0)]
    assert datasheet.worst(entries, most)["value"] == 0.821
    assert datasheet.worst(entries[::-1], most)["value"] == 0.821
    margins = [{"value": v} for v in (349.7, 177.8, 400.9)]
    assert datasheet.worst(margins, least)["value"] == 177.8
    assert datasheet.worst(margins[::-1], least)["value"] == 177.8
    offsets = [{"value": v} for v in (-0.231, 0.275, -1.495)]
    assert datasheet.worst(offsets, both)["value"] == -1.495
    assert datasheet.worst([{"value": 1.2}, {"value": -1.0}], both)["value"] == 1.2
    assert datasheet.worst([{"value": -1.0}, {"value": 1.2}], both)["value"] == 1.2


def test_trace_timing():
    trace = datasheet.read_trace(os.path.join(CASE, "timing_trace.txt"))
    assert trace["clocks"] == 12
    assert trace["period_ns"] == pytest.approx(1e3 / 1.2, abs=0.01)
    assert trace["track_clocks"] == [0, 1]
    assert trace["strobe_clocks"] == [2]
    assert trace["transfer_clocks"] == list(range(3, 12))


def test_garbled_trace_fails(tmp_path):
    lines = open(os.path.join(CASE, "timing_trace.txt")).read().splitlines()
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(lines[:1] + [line.replace(" 1 ", " x ", 1) for line in lines[1:]]) + "\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_trace(str(path))
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_trace(str(path))


def test_trace_bench_gives_one_conversion(tmp_path):
    program = tmp_path / "trace.vvp"
    sources = ["ip/cbsc_ctrl.sv", "model/cbsc_adc_behavioural.sv", "model/cbsc_adc_trace_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + sources,
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", build.stderr
    path = tmp_path / "trace.txt"
    run = subprocess.run(["vvp", "-n", str(program), f"+trace={path}"], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    trace = datasheet.read_trace(str(path))
    assert trace["clocks"] == 12
    assert trace["transfer_clocks"] == list(range(3, 12))


def test_model_parameters_name_their_rows(tmp_path):
    folder = setup_case(tmp_path)
    assert run(folder).returncode == 0
    sheet = (folder / "out" / "datasheet.md").read_text()
    assert "| Residue offset at vcm of later transfers: -1.495 mV to 0.275 mV |" in sheet
    assert "| Coarse ramp ceiling on the stage's load: not measured |" in sheet


def test_where_with_conditions_and_samples():
    corners = ["tt", "ss_cold"]
    assert datasheet.parse_where("tt temp=85 vdd=1.62", corners, "here") == ("tt", 0)
    assert datasheet.parse_where("ss_cold", corners, "here") == ("ss_cold", 0)
    assert datasheet.parse_where("tt sample 3", corners, "here") == ("tt", 3)
    for garbled in ("tt temp 85", "ff_hot temp=85", "tt sample x"):
        with pytest.raises(datasheet.SheetError):
            datasheet.parse_where(garbled, corners, "here")
