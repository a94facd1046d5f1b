"""Measurement set of the model at one corner, from block runs and a short stage run on the sign-off's netlists."""

import json
import os
import re
import subprocess

from measure.core import ratios, read_tagged
from measure.linefit import fit_groups, fit_line
from measure.records import RecordError, read_samples

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# block decks and the figures the model takes from each
BLOCKS = {
    "block_ramps": ["fine_slope_v_per_us", "fine_slope_min_v_per_us", "fine_slope_max_v_per_us",
                    "coarse_ceiling_v"],
    "block_tdc_delay": ["coarse_delay_ns", "fine_delay_ns", "fine_summing_slope_v_per_us"],
    "block_bit_comparator": ["offset_hi_mv", "offset_lo_mv"],
    "comparator_noise": ["input_noise_uv"],
    "core_ratio": [],
    "stage_lines": [],
}
SOURCES = {"vrefp_v": "vrefp_src", "vrefn_v": "vrefn_src", "vcm_v": "vcm_src", "vth_v": "vth_src",
           "vrp_v": "vrp_src", "vrn_v": "vrn_src"}

# capacitor units of each pair's C1 and C2 (ip/cbsc_core.spice)
UNIT_CAPACITANCE = 100e-15
UNITS_PER_CAPACITOR = 4


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; this bench runs under signoff")
    return value


def deck_text(path, header, netlist):
    """A bench deck on the sign-off's models and netlists: its title, the two includes, then its body."""
    if not os.path.exists(path):
        raise RecordError(f"no deck at {path}")
    with open(path) as source:
        text = source.read().replace("$ROOT", ROOT)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, text):
    """Run one deck in its own folder with one thread; the log's path, or an error if ngspice failed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(INIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as output:
        errors = [line.strip() for line in output if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RecordError(f"{folder}: ngspice failed ({detail})")
    return log


def read_figures(log, names):
    """The 'name = number' lines of a log; every name asked for must be there, once, as a number."""
    found = {}
    with open(log) as output:
        for line in output:
            match = FIGURE.match(line.strip())
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise RecordError(f"{log}: '{match.group(1)}' printed twice")
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{log}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{log}: no figure {', '.join(missing)}")
    return found


def references(path=os.path.join(ROOT, "benches", "sources.spice")):
    """DC values of the reference sources that every bench includes."""
    values = {}
    with open(path) as sources:
        for line in sources:
            words = line.split()
            if len(words) == 4 and words[0] in SOURCES.values() and words[2] == "0":
                values[words[0]] = float(words[3])
    missing = [name for name in SOURCES.values() if name not in values]
    if missing:
        raise RecordError(f"{path}: no DC value for {', '.join(missing)}")
    return {key: values[source] for key, source in SOURCES.items()}


def bench_slope(path, name):
    """A '.param NAME=value' of a deck, in SI units."""
    with open(path) as deck:
        for line in deck:
            match = re.search(r"\b" + name + r"=([0-9.eE+-]+)", line)
            if line.startswith(".param") and match:
                return float(match.group(1))
    raise RecordError(f"{path}: no .param {name}")


def fine_profile(log):
    """Fine slope at each vout level of block_ramps, from its 'fine step at LEVEL V: SLOPE V/us' lines."""
    pattern = re.compile(r"^fine step at (\S+) V: (\S+) V/us")
    profile = {}
    with open(log) as output:
        for line in output:
            match = pattern.match(line.strip())
            if match:
                try:
                    profile[f"{float(match.group(1)):.2f}"] = 1e6 * float(match.group(2))
                except ValueError:
                    raise RecordError(f"{log}: cannot read '{line.strip()}'") from None
    if len(profile) < 2:
        raise RecordError(f"{log}: {len(profile)} fine-slope steps, too few for a profile")
    return profile


def stage_lines(log, vcm):
    """Residue lines of the first and the later transfers, r = gain * x + intercept[digit]."""
    inputs = read_samples(log, "sample")
    first = read_samples(log, "held")
    lines = {}
    gain, intercept = fit_line(inputs, first)
    lines["first"] = {"gain": gain, "intercept_v": {"0": gain * vcm + intercept}}
    start = first
    for kind in ("b_to_a", "a_to_b"):
        held = read_samples(log, f"held_{kind[0]}{kind[-1]}")
        digits = [int(round(step)) for step in read_samples(log, f"step_{kind[0]}{kind[-1]}")]
        if not len(start) == len(held) == len(digits):
            raise RecordError(f"{log}: {len(start)} starting residues, {len(held)} {kind} residues")
        if sorted(set(digits)) != [-1, 0, 1]:
            raise RecordError(f"{log}: {kind} transfers took digits {sorted(set(digits))}, not -1, 0 and 1")
        gain, intercepts = fit_groups(start, digits, held)
        lines[kind] = {"gain": gain, "intercept_v": {str(d): value for d, value in sorted(intercepts.items())}}
        start = held
    return lines


def measure(folder, header, netlist, corner):
    """Run every block deck and the stage run, and return the measurement set of this corner.

    The decks run one after another, because signoff already runs benches and corners side by side.
    """
    logs = {}
    for name in BLOCKS:
        text = deck_text(os.path.join(ROOT, "benches", f"{name}.sp"), header, netlist)
        logs[name] = run_deck(os.path.join(folder, name), text)
    measurements = assemble(logs, corner)
    measurements["netlist"] = describe(netlist)
    return measurements


def describe(netlist):
    """Which cells of the netlist are extracted and which are schematics, from signoff's cell headings."""
    extracted, schematic = [], []
    with open(netlist) as cells:
        for line in cells:
            match = re.match(r"^\* ([a-z_0-9]+)(, extracted by \w+)?\s*$", line)
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise RecordError(f"{netlist}: no cell headings, so the kind of each netlist is unknown")
    words = []
    if extracted:
        words.append("extracted " + ", ".join(extracted))
    if schematic:
        words.append("schematic " + ", ".join(schematic))
    return "; ".join(words)


def assemble(logs, corner):
    """The measurement set from the logs of the block decks and the stage run."""
    figures = {name: read_figures(logs[name], names) for name, names in BLOCKS.items() if names}
    levels = references()
    ramps, delay = figures["block_ramps"], figures["block_tdc_delay"]
    bench_fine_slope = bench_slope(os.path.join(ROOT, "benches", "block_tdc_delay.sp"), "fine_slope")
    pair_ratio = ratios(read_tagged(logs["core_ratio"], "swing", 3))
    return {
        "corner": corner["name"], "process": corner["process"], "vdd_v": corner["vdd"], "temp_c": corner["temp"],
        "references": levels,
        "residue": stage_lines(logs["stage_lines"], levels["vcm_v"]),
        "bit_comparator": {"offset_hi_v": 1e-3 * figures["block_bit_comparator"]["offset_hi_mv"],
                           "offset_lo_v": 1e-3 * figures["block_bit_comparator"]["offset_lo_mv"]},
        "ramps": {"fine_slope_v_per_s": 1e6 * ramps["fine_slope_v_per_us"],
                  "fine_slope_min_v_per_s": 1e6 * ramps["fine_slope_min_v_per_us"],
                  "fine_slope_max_v_per_s": 1e6 * ramps["fine_slope_max_v_per_us"],
                  "fine_slope_profile_v_per_s": fine_profile(logs["block_ramps"]),
                  "coarse_ceiling_v": ramps["coarse_ceiling_v"]},
        "comparator": {"coarse_delay_s": 1e-9 * delay["coarse_delay_ns"],
                       "fine_delay_s": 1e-9 * delay["fine_delay_ns"],
                       "input_noise_v_rms": 1e-6 * figures["comparator_noise"]["input_noise_uv"],
                       # summing-node slope over vout slope on the same transfer
                       "beta": abs(delay["fine_summing_slope_v_per_us"]) * 1e6 / bench_fine_slope},
        "core": {"c2_over_c1_a": pair_ratio["a"], "c2_over_c1_b": pair_ratio["b"],
                 "unit_capacitance_f": UNIT_CAPACITANCE, "units_per_capacitor": UNITS_PER_CAPACITOR},
    }


def corner_from_environment():
    return {"name": environment("SIGNOFF_CORNER"), "process": environment("SIGNOFF_PROCESS"),
            "vdd": float(environment("SIGNOFF_VDD")), "temp": float(environment("SIGNOFF_TEMP"))}


def write(measurements, path):
    # written whole under another name first, because the agreement bench may read it meanwhile
    partial = path + ".partial"
    with open(partial, "w") as handle:
        json.dump(measurements, handle, indent=2, sort_keys=True)
        handle.write("\n")
    os.replace(partial, path)


def read(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as problem:
        raise RecordError(f"cannot read the measurement set {path}: {problem}") from None
