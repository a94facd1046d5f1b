"""Residue linearity: what the load pair holds against the sampled input, departure from the best line."""

import os
import sys

from measure.linefit import fit_line, max_departure
from measure.records import RecordError, read_samples, run_dir

VCM = 0.9


def main():
    log = os.path.join(run_dir(), "run.log")
    inputs = read_samples(log, "sample")
    held = read_samples(log, "held")
    if len(held) != len(inputs):
        raise RecordError(f"{len(inputs)} inputs but {len(held)} held residues")
    gain, offset = fit_line(inputs, held)
    print(f"gain = {gain:.5f}")
    print(f"offset_at_vcm_mv = {1e3 * (gain * VCM + offset):.3f}")
    print(f"span_v = {max(held) - min(held):.4f}")
    print(f"deviation_mv = {1e3 * max_departure(inputs, held):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as problem:
        sys.exit(f"residue: {problem}")
