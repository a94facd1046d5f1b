"""Readers for what a bench run leaves behind: the controller's code log, figure lines and waveforms."""

import os
import re


class RecordError(Exception):
    """A bench record is missing or cannot be read."""


def run_dir():
    """Folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return folder


def read_codes(path):
    """Codes presented by the controller, as a list of (time in ns, code)."""
    if not os.path.exists(path):
        raise RecordError(f"no code log at {path}")
    codes = []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            words = line.split()
            if not words or words[0] == "edge":
                continue
            if words[0] != "code" or len(words) != 3:
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                time_ns, code = int(words[1]), int(words[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if not 0 <= code <= 1023:
                raise RecordError(f"{path}:{number}: code {code} is outside 0 to 1023")
            codes.append((time_ns, code))
    return codes


def read_samples(path, tag="sample"):
    """Values that a deck echoed as 'TAG K VALUE', in order of K."""
    if not os.path.exists(path):
        raise RecordError(f"no run log at {path}")
    pattern = re.compile(r"^" + re.escape(tag) + r"\s+(\d+)\s+(\S+)\s*$")
    samples = {}
    with open(path) as log:
        for line in log:
            match = pattern.match(line.strip())
            if not match:
                continue
            try:
                samples[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: cannot read '{line.strip()}'") from None
    if not samples:
        raise RecordError(f"{path} holds no '{tag}' lines")
    keys = sorted(samples)
    if keys != list(range(1, len(keys) + 1)):
        raise RecordError(f"{path}: '{tag}' lines are not numbered 1 to {len(keys)}: {keys}")
    return [samples[k] for k in keys]


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise RecordError(f"no waveform file at {path}")
    with open(path) as data:
        header = data.readline().split()
        if len(header) < 2:
            raise RecordError(f"{path}: no vector names in the first line")
        columns = {name: [] for name in header}
        for number, line in enumerate(data, 2):
            words = line.split()
            if len(words) != len(header):
                raise RecordError(f"{path}:{number}: {len(words)} values for {len(header)} vectors")
            try:
                for name, word in zip(header, words):
                    columns[name].append(float(word))
            except ValueError:
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not columns[header[0]]:
        raise RecordError(f"{path} holds no data")
    return columns
