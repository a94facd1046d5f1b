import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_switch_drivers_netlist_matches_its_generator(tmp_path):
    written = tmp_path / "switch_drivers.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "switch_drivers.py"), str(written)], check=True)
    with open(os.path.join(ROOT, "ip", "switch_drivers.spice")) as committed:
        assert written.read_text() == committed.read()
