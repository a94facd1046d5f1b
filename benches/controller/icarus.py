#!/usr/bin/env python3
"""Build and run one Icarus testbench of cbsc_ctrl and pass on its figures once the run is whole."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)
FINISH = re.compile(r"\$finish called at \d+")


class RunError(Exception):
    pass


def read_figure(log, name):
    """Value of the last figure line, which must be `name`, in a log that reached $finish."""
    figures = FIGURE.findall(log)
    if not figures:
        raise RunError("the simulation printed no figure")
    last_name, last_value = figures[-1]
    if last_name != name:
        raise RunError(f"the last figure is {last_name}, not {name}")
    if not re.fullmatch(r"\d+", last_value.strip()):
        raise RunError(f"{name} reads '{last_value.strip()}', not a count")
    finish = FINISH.search(log)
    if finish is None or finish.start() < log.rfind(f"{name} = "):
        raise RunError("the simulation did not reach $finish after its figures")
    return int(last_value)


def figure_lines(log):
    return [match.group(0) for match in FIGURE.finditer(log)]


def run(bench, figure, rtl, work):
    bench, rtl, work = Path(bench), Path(rtl), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / (bench.stem + ".vvp")

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(bench)],
                           capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RunError(f"iverilog exited with {build.returncode}")

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = simulation.stdout + simulation.stderr
    (work / (bench.stem + ".log")).write_text(log)
    if simulation.returncode != 0:
        sys.stderr.write(log)
        raise RunError(f"vvp exited with {simulation.returncode}")

    try:
        read_figure(log, figure)
    except RunError:
        sys.stderr.write(log)
        raise
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", type=Path)
    parser.add_argument("figure")
    parser.add_argument("--rtl", type=Path, default=ROOT / "ip" / "cbsc_ctrl.sv")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller"))
    try:
        log = run(args.bench.resolve(), args.figure, args.rtl.resolve(), work.resolve())
    except RunError as error:
        print(f"error: {args.bench.name}: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("FAIL", "case ")):
            print(line)
    print("\n".join(figure_lines(log)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
