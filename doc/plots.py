"""Draws the datasheet plots from a finished sign-off run: python3 doc/plots.py [RUN_FOLDER]."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.linefit import departures  # noqa: E402
from measure.records import read_samples, read_waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def residue_plot(run, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        log = os.path.join(run, "residue", corner, "run.log")
        inputs = read_samples(log, "sample")
        held = read_samples(log, "held")
        axes.plot(inputs, [1e3 * d for d in departures(inputs, held)], marker="o", markersize=3, label=corner)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("sampled input (V)")
    axes.set_ylabel("departure from line (mV)")
    axes.set_title("Stage residue, first transfer (extracted core)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def transfer_plot(run, path):
    waves = read_waves(os.path.join(run, "staircase", "tt", "waves.txt"))
    tclk = 1 / 1.2e6
    start, stop = 4 * tclk, 5 * tclk
    inside = [k for k, t in enumerate(waves["time"]) if start <= t <= stop]
    time = [1e9 * (waves["time"][k] - start) for k in inside]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    upper.plot(time, [waves["v(xadc.xstage.xa)"][k] for k in inside], label="summing node of pair A")
    upper.plot(time, [waves["v(vth)"][k] for k in inside], label="vth", linestyle="--")
    upper.set_ylabel("V")
    upper.set_title("Transfer 1 at 0.4698 V, tt (extracted core)")
    upper.legend(fontsize=8)
    for name, label in [("v(xadc.xstage.preset)", "preset"), ("v(xadc.xstage.cmp)", "comparator"),
                        ("v(xadc.xstage.xlogic.s)", "S")]:
        lower.plot(time, [waves[name][k] for k in inside], label=label)
    lower.set_xlabel("time after the clock edge (ns)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "cbsc_adc", "spec")
    residue_plot(run, os.path.join(ROOT, "doc", "residue_departure.png"))
    transfer_plot(run, os.path.join(ROOT, "doc", "transfer.png"))


if __name__ == "__main__":
    main()
