"""Residue of the stage: offset and departure from the best line, for the first and for later transfers."""

import os
import sys

from measure.linefit import fit_groups, fit_line, group_departures, max_departure
from measure.records import RecordError, read_samples, run_dir

VCM = 0.9


def later(inputs, steps, held):
    """Offset at vcm and largest departure of a later transfer.

    The transfers that took refp, vcm or refn each get their own line of a common gain, so a reference
    error shows as that line's offset and not as a departure.
    """
    if not len(inputs) == len(steps) == len(held):
        raise RecordError(f"{len(inputs)} starting residues, {len(steps)} steps and {len(held)} held residues")
    if 0 not in steps:
        raise RecordError("no later transfer took vcm, so its offset at vcm is unknown")
    _, offsets = fit_groups(inputs, steps, held)
    return offsets[0], max(abs(d) for d in group_departures(inputs, steps, held))


def main():
    log = os.path.join(run_dir(), "run.log")
    inputs = read_samples(log, "sample")
    first = read_samples(log, "held")
    if len(first) != len(inputs):
        raise RecordError(f"{len(inputs)} inputs but {len(first)} held residues")
    to_a = later(first, read_samples(log, "step_ba"), read_samples(log, "held_ba"))
    to_a_held = read_samples(log, "held_ba")
    to_b = later(to_a_held, read_samples(log, "step_ab"), read_samples(log, "held_ab"))

    gain, offset = fit_line(inputs, first)
    first_offset = gain * VCM + offset
    first_departure = max_departure(inputs, first)
    later_offset = max(to_a[0], to_b[0], key=abs)
    print(f"gain = {gain:.5f}")
    print(f"offset_at_vcm_mv = {1e3 * first_offset:.3f}")
    print(f"span_v = {max(first) - min(first):.4f}")
    print(f"first_deviation_mv = {1e3 * first_departure:.4f}")
    print(f"later_b_to_a_offset_mv = {1e3 * to_a[0]:.3f}")
    print(f"later_b_to_a_deviation_mv = {1e3 * to_a[1]:.4f}")
    print(f"later_a_to_b_offset_mv = {1e3 * to_b[0]:.3f}")
    print(f"later_a_to_b_deviation_mv = {1e3 * to_b[1]:.4f}")
    print(f"later_offset_mv = {1e3 * later_offset:.3f}")
    print(f"deviation_mv = {1e3 * max(first_departure, to_a[1], to_b[1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as problem:
        sys.exit(f"residue: {problem}")
