"""Model benches: SNDR from the model, and the model's staircase against the transistors' at the corner.

Both take one measurement set from the same block runs and stage run (model.params), so the model that
gives the SNDR is the model that is compared with the transistors. Mismatch seeds go on top of that set.
"""

import os
import sys

from measure.codes import pair_codes
from measure.records import RecordError, read_codes, read_samples
from model import params
from model.cbsc_model import Parameters, sndr_over_seeds, staircase_codes, unrounded_codes

CONTROLLER = "cbsc_ctrl.vvp"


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


def agreement(folder, header, netlist):
    # the transistor staircase, then the block runs, one ngspice at a time
    inputs, transistor = transistor_staircase(os.path.join(folder, "staircase"), header, netlist)
    parameters = model_parameters(measurement_set(folder, header, netlist))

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
