"""Record of the crossed-corner block runs: every figure of every run, and the rows as signoff judged them."""

import csv
import os
import re
import sys
import tomllib

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# a max or min measure prints its value and then where it fell
AT = re.compile(r"^(\S+)\s+at=\s*\S+$")


class CrossedError(Exception):
    """A run of the crossed corners is missing or cannot be read."""


def read_figures(path):
    """Figures a run printed as 'name = number'; a name printed without a number maps to None."""
    if not os.path.exists(path):
        raise CrossedError(f"no run log at {path}")
    figures = {}
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, 1):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            text = text.strip()
            if not text:
                figures[name] = None
            elif NUMBER.match(text):
                figures[name] = float(text)
            elif AT.match(text) and NUMBER.match(AT.match(text).group(1)):
                figures[name] = float(AT.match(text).group(1))
            else:
                raise CrossedError(f"{path}:{number}: cannot read '{line.strip()}'")
    return figures


def read_values(folder):
    """Row values by (row, corner) from signoff's values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        raise CrossedError(f"no values.csv at {path}")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise CrossedError(f"{path}: cannot read {record}") from None
    return values


def read_status(folder):
    """Signoff's status and worst corner of each row, by the row's description, from table.md."""
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.exists(path):
        raise CrossedError(f"no table.md at {path}")
    status = {}
    with open(path) as stream:
        for line in stream.read().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if len(cells) != 8:
                raise CrossedError(f"{path}: cannot read '{line}'")
            status[cells[0]] = (cells[7], cells[4])
    return status


def show(value):
    return "no value" if value is None else f"{value:.4g}"


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    head = " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return [rule, head, rule, *body, rule]


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return " and ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def record(folder, config_path):
    with open(config_path, "rb") as stream:
        config = tomllib.load(stream)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = config.get("spec", [])
    if not corners or not benches:
        raise CrossedError(f"{config_path} names no corners or no benches")
    values = read_values(folder)
    status = read_status(folder)
    runs = {(bench, corner["name"]): read_figures(os.path.join(folder, "spec", bench, corner["name"], "run.log"))
            for bench in benches for corner in corners}

    lines = ["Crossed corners", "===============", "",
             f"Written by ``make crossed`` from a run of the block benches at the corners of {config_path}, on the",
             "schematics. Each row's status is signoff's, with its worst corner; \"no value\" marks a run or a",
             "measure that gave no number.", "", "Corners", "-------", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical")] for corner in corners])
    lines += ["", "Rows", "----", ""]
    header = ["Row", "Limit", *[corner["name"] for corner in corners], "Status", "Worst at"]
    body = []
    for row in rows:
        state, worst = status.get(row.get("about") or row["name"], ("not run", ""))
        body.append([row["name"], limit_words(row),
                     *[show(values.get((row["name"], corner["name"]))) for corner in corners], state, worst])
    lines += table(header, body)
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in runs[(bench, corner["name"])]))
        lines += ["", bench, "-" * len(bench), ""]
        if not names:
            lines.append("No run printed a figure.")
            continue
        lines += table(["Figure", *[corner["name"] for corner in corners]],
                       [[name, *[show(runs[(bench, corner["name"])].get(name)) for corner in corners]] for name in names])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m measure.crossed RUN_FOLDER CONFIG OUTPUT", file=sys.stderr)
        return 2
    folder, config_path, output = argv[1:]
    try:
        text = record(folder, config_path)
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
