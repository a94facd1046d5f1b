"""Per-transfer timing of the CBSC stage from a bench's waveform file."""

import os

from measure.edges import crossings, first_after, minimum_between
from measure.records import RecordError

# vectors every timing deck writes, as ngspice names them
CLOCK = "v(clk)"
VTH = "v(vth)"
NODES = {
    "s": "v(xadc.xstage.xlogic.s)",
    "preset": "v(xadc.xstage.preset)",
    "status": "v(xadc.status)",
    "cmp": "v(xadc.xstage.cmp)",
    "strobe": "v(xadc.xstage.strobe)",
    "swap_a": "v(xadc.xstage.swap_a)",
    "swap_b": "v(xadc.xstage.swap_b)",
    "x_a": "v(xadc.xstage.xa)",
    "x_b": "v(xadc.xstage.xb)",
    "gtop_a": "v(xadc.xstage.gtop_a)",
    "gtop_b": "v(xadc.xstage.gtop_b)",
    "refn_a": "v(xadc.xstage.grefn_a)",
    "vcm_a": "v(xadc.xstage.gvcm_a)",
    "refp_a": "v(xadc.xstage.grefp_a_p)",
    "refn_b": "v(xadc.xstage.grefn_b)",
    "vcm_b": "v(xadc.xstage.gvcm_b)",
    "refp_b": "v(xadc.xstage.grefp_b_p)",
}


def supply():
    """Nominal supply of the corner, which sets the logic threshold."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RecordError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    return float(value)


def analyse(waves, vdd):
    """One record a transfer: times in seconds, None where an event did not happen."""
    missing = [name for name in [CLOCK, VTH, *NODES.values()] if name not in waves]
    if missing:
        raise RecordError(f"waveform file lacks {', '.join(missing)}")
    time = waves["time"]
    half = vdd / 2

    def wave(key):
        return waves[NODES[key]]

    def rises(key):
        return crossings(time, wave(key), half, rising=True)

    def falls(key):
        return crossings(time, wave(key), half, rising=False)

    edges = crossings(time, waves[CLOCK], half, rising=True)
    clock_falls = crossings(time, waves[CLOCK], half, rising=False)
    # The comparator reads the transferring pair's summing node.
    error_up, error_down = {}, {}
    for name in ("a", "b"):
        error = [x - v for x, v in zip(wave("x_" + name), waves[VTH])]
        error_up[name] = crossings(time, error, 0.0, rising=True)
        error_down[name] = crossings(time, error, 0.0, rising=False)
    s_rise, preset_rise, preset_fall = rises("s"), rises("preset"), falls("preset")
    cmp_rise, cmp_fall, strobe_rise = rises("cmp"), falls("cmp"), rises("strobe")
    top_fall = {"a": falls("gtop_a"), "b": falls("gtop_b")}
    ref_rise = {name: crossings(time, reference_on(waves, name, vdd), half, rising=True) for name in ("a", "b")}

    records = []
    for start, stop in zip(edges, edges[1:]):
        middle = (start + stop) / 2
        pair = None
        for name in ("a", "b"):
            if value_at(time, wave("swap_" + name), middle) > half:
                pair = name
        if pair is None:
            continue
        load = "b" if pair == "a" else "a"
        record = {"start": start, "stop": stop, "pair": pair}
        record["s"] = first_after(s_rise, start, stop)
        record["preset"] = first_after(preset_rise, start, stop)
        record["preset_end"] = first_after(preset_fall, start, stop)
        record["reference"] = first_after(ref_rise[pair], start, stop)
        fall = first_after(clock_falls, start, stop)
        record["status"] = value_at(time, wave("status"), fall) > half if fall else None
        if record["s"] is not None:
            record["top_open"] = first_after(top_fall[load], record["s"] - 1e-9, stop)
            record["strobe"] = first_after(strobe_rise, record["s"], stop)
        if record["preset"] is not None and record["preset_end"] is not None:
            record["lowest_x"] = min(minimum_between(time, wave("x_" + name), start, record["preset_end"])
                                     for name in ("a", "b"))
            coarse = first_after(error_up[pair], record["preset_end"], stop)
            if coarse is not None:
                record["coarse_cross"] = coarse
                record["coarse_out"] = first_after(cmp_rise, coarse, stop)
                fine = first_after(error_down[pair], coarse, stop)
                if fine is not None:
                    record["fine_cross"] = fine
                    record["fine_out"] = first_after(cmp_fall, fine, stop)
        records.append(record)
    if not records:
        raise RecordError("no transfer was found in the waveform file")
    return records


def reference_on(waves, pair, vdd):
    """Gate drive of the pair's C2 reference switch that is on, whichever reference it is."""
    refn, vcm, refp = (waves[NODES[key + "_" + pair]] for key in ("refn", "vcm", "refp"))
    return [max(n, c, vdd - p) for n, c, p in zip(refn, vcm, refp)]


def value_at(time, value, moment):
    """Linear interpolation of a waveform at one moment."""
    if moment <= time[0]:
        return value[0]
    for k in range(1, len(time)):
        if time[k] >= moment:
            share = (moment - time[k - 1]) / (time[k] - time[k - 1]) if time[k] > time[k - 1] else 1.0
            return value[k - 1] + share * (value[k] - value[k - 1])
    return value[-1]


def stalled(record):
    """A transfer that neither reached S nor reported a coarse timeout."""
    return record["s"] is None and not record["status"]
