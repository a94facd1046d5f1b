"""Supply-ripple bench: nine runs of one conversion from reset, eight with 20 mVpp at 1 MHz on avdd.

Each run is its own ngspice process, because the controller's co-simulation does not restart within one
ngspice session. The ripple starts at clock 0 of the conversion at 0, 45, ... 315 degrees.
"""

import os
import subprocess
import sys

from measure.codes import rms_change
from measure.records import RecordError, read_codes

TCLK = 1 / 1.2e6
VIN = 0.7003
AMPLITUDE = 0.01
PHASES = [45 * k for k in range(8)]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTROLLER = "cbsc_ctrl.vvp"
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; this bench runs under signoff")
    return value


def deck(header, netlist, top, amplitude, phase):
    """One conversion from reset with the ripple from clock 0 on."""
    return "\n".join([
        "* supply ripple run",
        f".include {header}",
        f".include {netlist}",
        f".param tclk={TCLK!r}",
        f".param ripple_amp={amplitude} ripple_delay={TCLK!r} ripple_phase={phase}",
        f".include {os.path.join(ROOT, 'ip', 'cbsc_stage.spice')}",
        f".include {top}",
        f".include {os.path.join(ROOT, 'benches', 'sources.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        f"vin_src vin_s 0 {VIN}",
        "rvin vin_s vin 1k",
        ".save v(vin)",
        f".tran 10n {13 * TCLK + 20e-9!r}",
        ".options klu",
        ".control",
        "run",
        ".endc",
        ".end",
        "",
    ])


def run(folder, text):
    """Run one deck in its own folder and return the first code it logged."""
    os.makedirs(folder, exist_ok=True)
    link = os.path.join(folder, CONTROLLER)
    if not os.path.lexists(link):
        os.symlink(os.path.join(ROOT, "build", CONTROLLER), link)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(INIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"ngspice failed in {folder} (exit {result.returncode})")
    codes = read_codes(os.path.join(folder, "codes.log"))
    if not codes:
        raise RecordError(f"{folder}: the conversion logged no code")
    return codes[0][1]


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # ngspice lowers the case of the controller's path, so each run links it under a plain name
    with open(os.path.join(ROOT, "benches", "cbsc_adc.spice")) as source:
        top_text = source.read().replace("$ROOT/build/cbsc_ctrl.vvp", CONTROLLER)
    top = os.path.join(folder, "cbsc_adc.spice")
    with open(top, "w") as handle:
        handle.write(top_text)

    # one run at a time: signoff already runs benches and corners side by side on every core
    reference = run(os.path.join(folder, "quiet"), deck(header, netlist, top, 0, 0))
    codes = [run(os.path.join(folder, f"phase_{phase}"), deck(header, netlist, top, AMPLITUDE, phase))
             for phase in PHASES]
    for phase, code in zip(PHASES, codes):
        print(f"phase {phase} deg: code {code} against {reference}")
    print(f"reference_code = {reference}")
    print(f"code_change_lsb_rms = {rms_change(reference, codes):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, OSError) as problem:
        sys.exit(f"supply_ripple: {problem}")
