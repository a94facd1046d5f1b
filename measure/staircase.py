"""Staircase figures from one run: worst code error after gain and offset, and the timing of every transfer."""

import os
import sys

from measure.codes import pair_codes, staircase_errors
from measure.records import RecordError, read_codes, read_samples, run_dir
from measure.timing import read, report


def main():
    folder = run_dir()
    inputs = read_samples(os.path.join(folder, "run.log"))
    codes = pair_codes(inputs, read_codes(os.path.join(folder, "codes.log")))
    errors = staircase_errors(inputs, codes)
    timing = read(folder)

    for k, (vin, code, error) in enumerate(zip(inputs, codes, errors), 1):
        print(f"conversion {k}: vin {vin:.5f} V, code {code}, error {error:+.2f} LSB")
        print(f"code_{k} = {code}")
    print(f"max_error_lsb = {max(abs(e) for e in errors):.3f}")
    print(f"consecutive_max_error_lsb = {max(abs(e) for e in errors[1:]):.3f}")
    report(timing)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as problem:
        sys.exit(f"staircase: {problem}")
