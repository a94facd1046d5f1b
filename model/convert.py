"""One conversion of make convert: the transistors' code beside the code of an ideal converter."""

import os
import sys

import numpy as np

from measure.codes import pair_codes
from measure.records import RecordError, read_codes, read_samples, run_dir
from model.cbsc_model import code_of

VCM_V = 0.9
THRESHOLD_V = 0.125
STEP_V = 0.5


def ideal_code(vin):
    """The controller's D >> 1 from the digits of an exact stage: gain 2, steps of 0.5 V, thresholds at
    vcm plus and minus 0.125 V, and a residue that runs away beyond the range as the stage's does."""
    if not np.isfinite(vin):
        raise ValueError(f"input {vin} is not a voltage")
    residue = vin - VCM_V
    digits = []
    for _ in range(10):
        digit = 1 if residue > THRESHOLD_V else -1 if residue < -THRESHOLD_V else 0
        digits.append(digit)
        residue = 2 * residue - STEP_V * digit
    return int(code_of(digits))


def main():
    folder = run_dir()
    inputs = read_samples(os.path.join(folder, "run.log"))
    if len(inputs) != 1:
        raise RecordError(f"{len(inputs)} sampled inputs where one conversion was run")
    code = pair_codes(inputs, read_codes(os.path.join(folder, "codes.log")))[0]
    vin = inputs[0]
    print(f"vin {vin:.5f} V: code {code}, ideal converter {ideal_code(vin)}")
    print(f"code = {code}")
    print(f"ideal_code = {ideal_code(vin)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as problem:
        sys.exit(f"convert: {problem}")
