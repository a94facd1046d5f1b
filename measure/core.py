"""Core block figures: C2/C1 of each pair and the worst on-resistance of each switch path."""

import math
import os
import sys

from measure.records import RecordError, run_dir

# Paths judged where the converter uses them; any other is judged over the whole sweep.
USE_LEVEL = {"refp": 1.4, "refn": 0.4, "vcm": 0.9, "top": 0.9}
SWEEP = (0.4, 1.4)
FIGURES = {
    "load_ohm": ("load_a", "load_b"),
    "xfer_ohm": ("xfer_a",),
    "vin_ohm": ("vin_a",),
    "refp_ohm": ("refp_a", "refp_b"),
    "refn_ohm": ("refn_a", "refn_b"),
    "vcm_ohm": ("vcm_a", "vcm_b"),
    "top_ohm": ("top_a", "top_b"),
    "bit_vin_ohm": ("bit_vin",),
    "bit_vout_ohm": ("bit_vout",),
}


def read_tagged(path, tag, fields):
    """Lines 'TAG word... number' with the given number of fields after the tag."""
    if not os.path.exists(path):
        raise RecordError(f"no run log at {path}")
    rows = []
    with open(path) as log:
        for line in log:
            words = line.split()
            if not words or words[0] != tag:
                continue
            if len(words) != fields + 1:
                raise RecordError(f"{path}: cannot read '{line.strip()}'")
            try:
                value = float(words[-1])
            except ValueError:
                raise RecordError(f"{path}: cannot read '{line.strip()}'") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: '{line.strip()}' is not a number")
            rows.append(words[1:-1] + [value])
    if not rows:
        raise RecordError(f"{path} holds no '{tag}' lines")
    return rows


def ratios(rows):
    """C2/C1 of each pair from 'swing PAIR PLATE VOLTS' rows."""
    swing = {}
    for pair, plate, volts in rows:
        if plate not in ("c1", "c2"):
            raise RecordError(f"unknown plate '{plate}'")
        if volts <= 0:
            raise RecordError(f"pair {pair} {plate} swing is {volts}, not positive")
        swing[(pair, plate)] = volts
    result = {}
    for pair in ("a", "b"):
        if (pair, "c1") not in swing or (pair, "c2") not in swing:
            raise RecordError(f"pair {pair} lacks a swing")
        result[pair] = swing[(pair, "c2")] / swing[(pair, "c1")]
    return result


def path_curves(rows):
    """Resistance against level for each path from 'ron PATH VOLTS OHMS' rows."""
    curves = {}
    for words in rows:
        path, level, ohms = words[0], float(words[1]), words[2]
        if ohms <= 0:
            raise RecordError(f"path {path} reads {ohms} ohm at {level} V")
        curves.setdefault(path, []).append((level, ohms))
    return curves


def worst(curve, kind):
    """Largest resistance over the sweep, or the one at the level where the path is used."""
    levels = [level for level, _ in curve]
    if min(levels) > SWEEP[0] + 1e-6 or max(levels) < SWEEP[1] - 1e-6:
        raise RecordError(f"sweep covers {min(levels)} to {max(levels)} V, not {SWEEP[0]} to {SWEEP[1]} V")
    if kind in USE_LEVEL:
        target = USE_LEVEL[kind]
        level, ohms = min(curve, key=lambda point: abs(point[0] - target))
        if abs(level - target) > 1e-3:
            raise RecordError(f"no point at {target} V for {kind}")
        return ohms
    return max(ohms for _, ohms in curve)


def ron_figures(curves):
    figures = {}
    for name, paths in FIGURES.items():
        kind = name[: -len("_ohm")]
        missing = [path for path in paths if path not in curves]
        if missing:
            raise RecordError(f"no curve for {', '.join(missing)}")
        figures[name] = max(worst(curves[path], kind) for path in paths)
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in ("ratio", "ron"):
        raise RecordError("usage: python3 -m measure.core ratio|ron")
    log = os.path.join(run_dir(), "run.log")
    if argv[0] == "ratio":
        result = ratios(read_tagged(log, "swing", 3))
        for pair, ratio in result.items():
            print(f"c2_over_c1_{pair} = {ratio:.6f}")
        error = max(abs(ratio - 1.0) for ratio in result.values())
        print(f"ratio_error_pct = {100 * error:.4f}")
    else:
        for name, ohms in ron_figures(path_curves(read_tagged(log, "ron", 3))).items():
            print(f"{name} = {ohms:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError) as problem:
        sys.exit(f"core: {problem}")
