"""Over-range figures: monotonic codes, the end codes, and transfers that stalled."""

import os
import sys

from measure.codes import is_monotonic, pair_codes
from measure.records import RecordError, read_codes, read_samples, read_waves, run_dir
from measure.transfers import analyse, stalled, supply


def main():
    folder = run_dir()
    inputs = read_samples(os.path.join(folder, "run.log"))
    codes = pair_codes(inputs, read_codes(os.path.join(folder, "codes.log")))
    records = analyse(read_waves(os.path.join(folder, "waves.txt")), supply())

    for k, (vin, code) in enumerate(zip(inputs, codes), 1):
        print(f"conversion {k}: vin {vin:.5f} V, code {code}")
        print(f"code_{k} = {code}")
    lowest = min(range(len(inputs)), key=lambda k: inputs[k])
    highest = max(range(len(inputs)), key=lambda k: inputs[k])
    print(f"timed_out_transfers = {sum(1 for r in records if r['s'] is None)}")
    print(f"monotonic = {1 if is_monotonic(inputs, codes) else 0}")
    print(f"lowest_code = {codes[lowest]}")
    print(f"highest_code = {codes[highest]}")
    print(f"stalled_transfers = {sum(1 for r in records if stalled(r))}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError) as problem:
        sys.exit(f"overrange: {problem}")
