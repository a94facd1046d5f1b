import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "crossed")


def run_record(folder, output):
    return subprocess.run([sys.executable, "-m", "measure.crossed", str(folder), os.path.join(str(folder), "config.toml"),
                           str(output)], cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True, text=True)


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def line_of(text, first_word):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [first_word])


def test_rows_and_figures_by_corner(tmp_path):
    folder = copy_case(tmp_path)
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "crossed.rst").read_text()
    assert "make crossed" in text
    assert line_of(text, "rise") == ["rise", "at", "most", "150", "ns", "181.2", "133.5", "missed", "on", "the", "schematic", "slow"]
    assert line_of(text, "width") == ["width", "at", "least", "20", "ns", "52.1", "no", "value", "not", "measured", "slow"]
    assert line_of(text, "coarse_current_ua") == ["coarse_current_ua", "11.09", "12.5"]
    assert line_of(text, "width_ns") == ["width_ns", "52.1", "no", "value"]
    assert line_of(text, "slow") == ["slow", "ss", "1.62", "0", "low"]
    assert line_of(text, "fast") == ["fast", "ff", "1.98", "85", "typical"]


def test_a_missing_run_log_fails(tmp_path):
    folder = copy_case(tmp_path)
    os.remove(folder / "spec" / "block_x" / "fast" / "run.log")
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode != 0
    assert "no run log" in result.stderr
    assert not (tmp_path / "crossed.rst").exists()


def test_a_missing_values_table_fails(tmp_path):
    folder = copy_case(tmp_path)
    os.remove(folder / "spec" / "values.csv")
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode != 0
    assert not (tmp_path / "crossed.rst").exists()


def test_a_garbled_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "block_x" / "slow" / "run.log"
    log.write_text(log.read_text().replace("rise_ns = 181.25", "rise_ns = 18.1.25"))
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "crossed.rst").exists()


def test_a_measure_with_its_time_reads_its_value(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "block_x" / "slow" / "run.log"
    log.write_text(log.read_text().replace("rise_ns = 181.25", "rise_ns = 1.8125e+02 at= 2.504e-06"))
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode == 0, result.stderr
    assert line_of((tmp_path / "crossed.rst").read_text(), "rise_ns")[1] == "181.2"


def test_a_garbled_value_before_its_time_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "block_x" / "slow" / "run.log"
    log.write_text(log.read_text().replace("rise_ns = 181.25", "rise_ns = 18.1.25 at= 2.504e-06"))
    result = run_record(folder, tmp_path / "crossed.rst")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
