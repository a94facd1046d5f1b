"""Transfer timing figures for the design review rows, from a converter bench's waveform file."""

import os

from measure.records import read_waves
from measure.transfers import analyse, supply


def figures(records):
    """Worst case of each timing figure over the transfers that show it, None where none does.

    A comparator whose offset leads the fine ramp decides before the summing node reaches vth (a
    mismatch sample, for example), so no transfer shows a fine crossing before the output. Such a
    figure is left out of the report and its row reads as not measured.
    """
    def worst(pick, values):
        values = [v for v in values if v is not None]
        return pick(values) if values else None

    def scaled(value):
        return None if value is None else 1e9 * value

    def gap(record, first, second):
        if record.get(first) is None or record.get(second) is None:
            return None
        return record[second] - record[first]

    return {
        "edge_to_s_margin_ns": scaled(worst(min, [gap(r, "s", "stop") for r in records])),
        "preset_after_swap_ns": scaled(worst(min, [gap(r, "reference", "preset") for r in records])),
        "strobe_after_open_ns": scaled(worst(min, [gap(r, "top_open", "strobe") for r in records])),
        "lowest_summing_node_v": worst(min, [r.get("lowest_x") for r in records]),
        "coarse_delay_ns": scaled(worst(max, [gap(r, "coarse_cross", "coarse_out") for r in records])),
        "fine_delay_ns": scaled(worst(max, [gap(r, "fine_cross", "fine_out") for r in records])),
    }


def read(folder):
    """Timing figures of every transfer in the run folder's waveform file, with the transfer count."""
    records = analyse(read_waves(os.path.join(folder, "waves.txt")), supply())
    return {"transfers": len(records), **figures(records)}


def report(values):
    for name, value in values.items():
        if value is None:
            print(f"{name}: no transfer showed this event")
        else:
            print(f"{name} = {value:.4g}")

