"""Model benches: SNDR from the model, and the model's staircase against the transistors' at the corner.

Both take one measurement set from the same block runs and stage run (model.params), so the model that
gives the SNDR is the model that is compared with the transistors. Mismatch seeds go on top of that set.
In a sign-off run the agreement bench takes the staircase bench's codes and the model bench's set at its
corner, and simulates them itself where those runs are missing or used other netlists.
"""

import os
import sys
import time

from measure.codes import pair_codes
from measure.records import RecordError, read_codes, read_samples
from model import params
from model.cbsc_model import Parameters, sndr_over_seeds, staircase_codes, unrounded_codes

CONTROLLER = "cbsc_ctrl.vvp"

# A staircase run takes about 25 minutes with the machine full, the model bench's block runs about 5.
STAIRCASE_POLLS = 160
MODEL_POLLS = 60
WAIT_PAUSE_S = 15


def transistor_staircase(folder, header, netlist):
    """The staircase bench's deck on the sign-off's netlists: its inputs and the controller's codes."""
    os.makedirs(folder, exist_ok=True)

    # ngspice lowers the case of the controller's path, so the run links it under a plain name
    with open(os.path.join(params.ROOT, "benches", "cbsc_adc.spice")) as source:
        top = source.read().replace("$ROOT/build/cbsc_ctrl.vvp", CONTROLLER)
    with open(os.path.join(folder, "cbsc_adc.spice"), "w") as handle:
        handle.write(top)
    link = os.path.join(folder, CONTROLLER)
    if not os.path.lexists(link):
        os.symlink(os.path.join(params.ROOT, "build", CONTROLLER), link)

    text = params.deck_text(os.path.join(params.ROOT, "benches", "staircase.sp"), header, netlist)
    harness = f".include {os.path.join(params.ROOT, 'benches', 'cbsc_adc.spice')}"
    if harness not in text:
        raise RecordError("the staircase deck does not include the converter harness")
    text = text.replace(harness, f".include {os.path.join(folder, 'cbsc_adc.spice')}")
    log = params.run_deck(folder, text)
    inputs = read_samples(log)
    return inputs, pair_codes(inputs, read_codes(os.path.join(folder, "codes.log")))


def measurement_set(folder, header, netlist):
    corner = params.corner_from_environment()
    measurements = params.measure(os.path.join(folder, "blocks"), header, netlist, corner)
    params.write(measurements, os.path.join(folder, "measurements.json"))
    return measurements


def model_parameters(measurements):
    parameters = Parameters.from_measurements(measurements)
    for note in parameters.notes:
        print(f"note: {note}")
    return parameters


def sndr(folder, header, netlist):
    parameters = model_parameters(measurement_set(folder, header, netlist))
    result = sndr_over_seeds(parameters)
    print(f"worst of the mismatch seeds: seed {result['seed']}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"snr_db = {result['snr_db']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"enob = {result['enob']:.3f}")


def subcircuits(path):
    """The subcircuits of a netlist by name, without comments, blank lines or their order."""
    blocks, name, lines = {}, None, []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            words = line.lower().split()
            if words[0] == ".subckt":
                name, lines = words[1], [line]
            elif words[0] == ".ends":
                if name is None:
                    raise RecordError(f"{path}: .ends without .subckt")
                blocks[name] = lines + [line]
                name = None
            elif name is not None:
                lines.append(line)
            else:
                blocks.setdefault("", []).append(line)
    if name is not None:
        raise RecordError(f"{path}: subcircuit {name} has no .ends")
    return blocks


def header_lines(path):
    with open(path) as handle:
        return [line.strip() for line in handle if line.strip() and not line.startswith("*")]


def sibling_run(folder, bench, header, netlist):
    """Another bench's run at this corner in the same sign-off run, if it used these netlists and models.

    signoff empties its run folder before every run, so a sibling folder is from this run."""
    corner = os.path.basename(os.path.normpath(folder))
    other = os.path.join(os.path.dirname(os.path.dirname(os.path.normpath(folder))), bench, corner)
    cells = os.path.join(other, "cells.spice")
    if not os.path.exists(cells) or subcircuits(cells) != subcircuits(netlist):
        return None
    ours = header_lines(header)
    if os.path.exists(os.path.join(other, "header.spice")):
        theirs = header_lines(os.path.join(other, "header.spice"))
    elif os.path.exists(os.path.join(other, "run.sp")):
        theirs = header_lines(os.path.join(other, "run.sp"))[: len(ours)]
    else:
        return None
    return other if theirs == ours else None


def finished_staircase(other):
    """Inputs and codes of the staircase bench's run, once its measurement has printed its figures."""
    post = os.path.join(other, "post.log")
    if not os.path.exists(post):
        return None
    with open(post) as handle:
        if not any(line.startswith("max_error_lsb =") for line in handle):
            return None
    inputs = read_samples(os.path.join(other, "run.log"))
    return inputs, pair_codes(inputs, read_codes(os.path.join(other, "codes.log")))


def finished_measurements(other):
    path = os.path.join(other, "measurements.json")
    return params.read(path) if os.path.exists(path) else None


def wait_for(read, other, polls, pause=WAIT_PAUSE_S):
    """What read finds in another bench's run, polled a bounded number of times; None if it never comes."""
    for poll in range(polls):
        found = read(other)
        if found is not None:
            return found
        if poll < polls - 1:
            time.sleep(pause)
    return None


def agreement(folder, header, netlist):
    # The staircase and model benches of the same sign-off run simulate the same decks on the same
    # netlists, so their codes and measurement set are taken where they match, and run here otherwise.
    staircase = sibling_run(folder, "staircase", header, netlist)
    found = wait_for(finished_staircase, staircase, STAIRCASE_POLLS) if staircase else None
    if found:
        print(f"transistor codes from the staircase bench's run in {staircase}")
        inputs, transistor = found
    else:
        inputs, transistor = transistor_staircase(os.path.join(folder, "staircase"), header, netlist)

    model = sibling_run(folder, "model", header, netlist)
    measurements = wait_for(finished_measurements, model, MODEL_POLLS) if model else None
    if measurements:
        print(f"measurement set from the model bench's run in {model}")
        params.write(measurements, os.path.join(folder, "measurements.json"))
    else:
        measurements = measurement_set(folder, header, netlist)
    parameters = model_parameters(measurements)

    model = staircase_codes(parameters, inputs)
    unrounded = unrounded_codes(parameters, inputs)
    if len(model) != len(transistor):
        raise RecordError(f"the model gave {len(model)} codes for {len(transistor)} transistor codes")
    print(comparison(inputs, transistor, model, unrounded))
    print(f"max_code_difference_lsb = {max(abs(ours - theirs) for ours, theirs in zip(model, transistor))}")


def comparison(inputs, transistor, model, unrounded):
    """One line a conversion: the input, both codes, and the model's D/2 before rounding."""
    lines = []
    for k, (vin, theirs, ours, real) in enumerate(zip(inputs, transistor, model, unrounded), 1):
        lines.append(f"conversion {k}: vin {vin:.5f} V, transistors {theirs}, model {ours} (D/2 {real:.2f})")
    return "\n".join(lines)


def main(argv):
    benches = {"sndr": sndr, "agreement": agreement}
    if len(argv) != 1 or argv[0] not in benches:
        raise RecordError("usage: python3 -m model.bench sndr|agreement")
    folder = params.environment("SIGNOFF_DIR")
    benches[argv[0]](folder, params.environment("SIGNOFF_HEADER"), params.environment("SIGNOFF_NETLIST"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError, KeyError) as problem:
        sys.exit(f"model bench: {problem}")
