"""Writes doc/datasheet.md, its plots and the README's results table from sign-off runs and model records."""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TRACE_COLUMNS = ["time_ns", "clk", "count", "track", "sel_in", "strobe_in", "xfer_a", "xfer_b", "refp", "refn",
                 "status", "hi", "lo", "valid", "code"]
LINEARITY_COLUMNS = ["code", "inl_lsb", "dnl_lsb"]
SPECTRUM_COLUMNS = ["frequency_hz", "power_dbfs"]
LINEARITY_KEYS = ["corner", "method", "inl_max_lsb", "inl_min_lsb", "dnl_max_lsb", "dnl_min_lsb"]
SPECTRUM_KEYS = ["corner", "fs_hz", "input_hz", "amplitude_dbfs", "points", "sndr_db", "snr_db", "sfdr_db", "enob"]
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}
# Controller rows, whose figures come from no transistor netlist
NO_TRANSISTORS = {"controller_bench": "RTL simulation", "controller_reset": "RTL simulation",
                  "controller_flow": "routed gate netlist"}
BEGIN_MARK = "<!-- results: written by doc/datasheet.py (make datasheet) -->"
END_MARK = "<!-- results: end -->"

# Prototype of the thesis, its table 6.1 (section 6.3.4)
PROTOTYPE = {"fs_hz": 7.9e6, "power_w": 2.5e-3, "enob": 8.6, "sndr_db": 52.0, "fom_j": 0.8e-12,
             "inl": "+1.59 / -1.13", "dnl": "+0.33 / -0.28"}

TITLES = {
    "staircase_typical": "Staircase at typical, worst of 8 codes after gain and offset",
    "staircase_corners": "Staircase at every corner",
    "residue_linearity": "Residue departure from its line over a 1.0 V span",
    "comparator_noise": "Comparator input noise to 100 MHz (estimate from .noise)",
    "supply_ripple": "Code change with 20 mVpp, 1 MHz on avdd",
    "supply_current": "Mean analog supply current",
    "supply_current_stretch": "Mean analog supply current, stretch",
    "model_sndr": "Model SNDR near fs/10",
    "model_sndr_stretch": "Model SNDR near fs/10, stretch",
    "model_agreement": "Model against transistors on the staircase",
    "controller_bench": "Controller bench failures",
    "controller_reset": "Controller outputs unknown after reset",
    "controller_routing": "Controller routing violations",
    "controller_setup_slack": "Controller setup slack",
    "controller_hold_slack": "Controller hold slack",
    "staircase_consecutive": "Later conversions at a different input",
    "edge_to_s_margin": "Margin from S to the next edge",
    "preset_after_swap": "Preset start after the C2 reference switch closes",
    "strobe_after_open": "Strobe after the load pair's top plate opens",
    "summing_node_low": "Lowest summing node during a preset",
    "coarse_delay": "Comparator delay at the coarse crossing, in the converter",
    "fine_delay": "Comparator delay at the fine crossing, in the converter",
    "residue_later_offset": "Residue offset at vcm of later transfers",
    "overrange_monotonic": "Over-range codes monotonic (1 when true)",
    "overrange_bottom": "Code at 0.390 V",
    "overrange_top": "Code at 1.410 V",
    "overrange_stalls": "Over-range transfers that stalled",
    "core_ratio_mismatch": "C2/C1 of the worse pair, mismatch samples",
    "coarse_ceiling": "Coarse ramp ceiling on the stage's load",
    "coarse_turn_on": "Coarse ramp turn-on after e1",
    "coarse_rise": "Coarse ramp from e1 to 1.45 V",
    "fine_current_variation": "Fine ramp current spread over 0.4 to 1.4 V",
    "block_coarse_delay": "Comparator delay at the coarse slope, block bench",
    "block_fine_delay": "Comparator delay at the fine slope, block bench",
    "tdc_offset_mismatch": "Threshold comparator offset, mismatch samples",
    "bit_offset_mismatch": "Bit comparator offset, mismatch samples",
    "preset_width_low": "Shorter preset one-shot",
    "preset_width_high": "Longer preset one-shot",
    "comparator_noise_margin": "Comparator input noise, own margin (estimate from .noise)",
    "supply_current_own": "Mean analog supply current, own row",
    "model_sndr_own": "Model SNDR near fs/10, own row at the stretch figure",
    "comparator_noise_hot_low_supply": "Comparator input noise at 85 C and 1.62 V (estimate from .noise)",
    "wake_first_coarse_delay": "Coarse comparator delay, first transfer from power-up",
    "wake_first_fine_delay": "Fine comparator delay, first transfer from power-up",
    "wake_coarse_delay": "Coarse comparator delay after a sleep",
    "wake_fine_delay": "Fine comparator delay after a sleep",
    "wake_false_crossings": "Crossings read at the preset end after a wake-up",
    "core_load_path": "Load switch path from vout to a bottom plate",
    "core_ratio": "C2/C1 of the worse pair, nominal",
}

PORTS = {
    "avdd": ("supply", "analog supply"),
    "avss": ("supply", "analog ground"),
    "vin": ("input", "converter input, sampled by pair A"),
    "vrefp": ("input", "upper reference, taken by a +1 digit"),
    "vrefn": ("input", "lower reference, taken by a -1 digit"),
    "vcm": ("input", "common mode, the top plates' level while sampling"),
    "vth": ("input", "crossing threshold of the threshold-detection comparator"),
    "vrp": ("input", "upper threshold of the bit comparators"),
    "vrn": ("input", "lower threshold of the bit comparators"),
    "ibias": ("input", "bias current into the pin, mirrored to the ramps and the comparator"),
    "clk": ("input", "conversion clock"),
    "rst_n": ("input", "reset, active low"),
    "code": ("output", "corrected code"),
    "valid": ("output", "high for one clock when a new code is presented"),
    "track": ("macro input", "pair A tracks vin"),
    "xfer_a": ("macro input", "pair A transfers into pair B"),
    "xfer_b": ("macro input", "pair B transfers into pair A"),
    "refp": ("macro input", "the transferring C2 takes vrefp"),
    "refn": ("macro input", "the transferring C2 takes vrefn"),
    "sel_in": ("macro input", "the bit comparators see vin rather than vout"),
    "strobe_in": ("macro input", "strobes the bit comparators for the first digit"),
    "cmp_on": ("macro input", "lets the threshold comparator run; low in clock 0 of every conversion after the first"),
    "hi": ("macro output", "the strobed level was above vrp"),
    "lo": ("macro output", "the strobed level was below vrn"),
    "status": ("macro output", "the coarse ramp is running; still high at mid-clock means a timeout"),
}

MODEL_PARAMETERS = {
    "GAIN": "stage gain, 1 + C2/C1",
    "OFFSET_V": "residue offset at vcm, added to every transfer",
    "OVERSHOOT_V": "fine overshoot at vout (fine slope times the comparator's fine delay)",
    "HI_OFFSET_V": "offset of the upper bit comparator (the row gives the larger of the two in size)",
    "LO_OFFSET_V": "offset of the lower bit comparator (the row gives the larger of the two in size)",
    "COARSE_CEILING_V": "highest vout the coarse ramp reaches",
    "COARSE_V_PER_NS": "coarse ramp slope",
    "PRESET_NS": "preset one-shot width",
    "EDGE_TO_S_NS": "time from the transfer's clock edge to S, the clock period less the margin to the next edge",
    "STROBE_NS": "bit-comparator strobe after S",
}

# Result rows that bear on a model parameter
PARAMETER_ROWS = {
    "OFFSET_V": "residue_later_offset",
    "HI_OFFSET_V": "bit_offset_mismatch",
    "LO_OFFSET_V": "bit_offset_mismatch",
    "COARSE_CEILING_V": "coarse_ceiling",
    "PRESET_NS": "preset_width_low",
    "EDGE_TO_S_NS": "edge_to_s_margin",
}


class SheetError(Exception):
    pass


def need(condition, message):
    if not condition:
        raise SheetError(message)


def relative(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{where}: '{text}' is not a number") from None
    need(math.isfinite(value), f"{where}: '{text}' is not finite")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    need(match is not None, f"{where}: '{text}' is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def figure(value, digits=4):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "0.0") else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def signed_pair(high, low):
    return f"{high:+.2f} / {low:+.2f}"


def ohms(value):
    return f"{figure(value / 1e3)} kOhm" if value >= 1e3 else f"{figure(value)} Ohm"


# Sign-off configuration

def read_config(path):
    """Corners, rows (in order), benches and cells of one configuration and what it includes."""
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    name = path
    while name:
        try:
            with open(name, "rb") as stream:
                data = tomllib.load(stream)
        except OSError as error:
            raise SheetError(f"cannot read {name}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{name}: {error}") from None

        # An included file's lists come first, as the locked rows lead the table.
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] = data.get(key, []) + merged[key]
        merged["library"].update(data.get("library", {}))
        name = os.path.join(ROOT, data["include"]) if "include" in data else None
    need(merged["corner"], f"{path} names no corner")
    merged["corners"] = [corner["name"] for corner in merged["corner"]]
    merged["specs"] = {spec["name"]: spec for spec in merged["spec"]}
    return merged


# Sign-off results

def parse_where(where, corners, at):
    # a row with an 'at' key names its conditions after the corner (tt temp=85 vdd=1.62)
    match = re.fullmatch(r"(\S+)(?: [a-z_]+=\S+)*(?: sample (\d+))?", where)
    need(match is not None and match.group(1) in corners, f"{at}: '{where}' is not a corner of the configuration")
    return match.group(1), int(match.group(2)) if match.group(2) else 0


def read_values(path, config):
    """Every value of a sign-off run's values.csv, by row; anything unexpected is an error."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    need(next(reader, None) == VALUES_HEADER, f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line, fields in enumerate(reader, 2):
        at = f"{path}:{line}"
        need(len(fields) == 5, f"{at}: {len(fields)} fields where 5 were expected")
        name, where, value, unit, netlist = fields
        need(name in config["specs"], f"{at}: row '{name}' is not in the configuration")
        need(unit == config["specs"][name].get("unit", ""), f"{at}: unit '{unit}' is not that of row '{name}'")
        need(netlist in NETLISTS, f"{at}: unknown netlist '{netlist}'")
        corner, sample = parse_where(where, config["corners"], at)
        values.setdefault(name, []).append({"corner": corner, "sample": sample,
                                            "value": number(value, at), "netlist": netlist})
    need(values, f"{path} holds no values")
    return values


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    need(len(cells) >= 2 and cells[0] == "" and cells[-1] == "", f"'{line}' is not a table line")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Limit and status of every row of a sign-off run's table.md, by the row's words."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    need(len(lines) >= 2 and split_table_line(lines[0]) == TABLE_HEADER, f"{path}: not a sign-off table")
    rows = {}
    for line in lines[2:]:
        cells = split_table_line(line)
        need(len(cells) == len(TABLE_HEADER), f"{path}: '{line}' has {len(cells)} cells")
        rows[cells[0]] = {"limit": cells[1], "status": cells[7]}
    return rows


def read_figures(path):
    """The figures of a sign-off run's report.json."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    need(isinstance(report, dict) and isinstance(report.get("figures"), dict), f"{path} has no figures")
    return report["figures"]


def margin(value, spec):
    """Distance to the nearer bound, negative outside; a row with no bound has none."""
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    return min(margins) if margins else 0.0


def worst(entries, spec):
    """The entry closest to (or furthest past) the row's bound; the first of equals."""
    return min(entries, key=lambda entry: margin(entry["value"], spec))


class Run:
    """One sign-off run of one configuration: its rows, values and statuses."""

    def __init__(self, config_path, folder, bench_label=""):
        self.config_path = config_path
        self.config = read_config(config_path)
        self.values = read_values(os.path.join(folder, "spec", "values.csv"), self.config)
        self.table = read_table(os.path.join(folder, "spec", "table.md"))
        self.bench_label = bench_label
        for name in self.config["specs"]:
            need(self.words(name) in self.table, f"{folder}: row '{name}' is not in table.md")

    def words(self, name):
        spec = self.config["specs"][name]
        return spec.get("about") or name

    def rows(self):
        for name, spec in self.config["specs"].items():
            entries = self.values.get(name, [])
            yield {
                "name": name,
                "spec": spec,
                "title": TITLES.get(name, self.words(name)),
                "unit": spec.get("unit", ""),
                "bench": spec["figure"].split(".")[0],
                "limit": self.table[self.words(name)]["limit"],
                "status": self.table[self.words(name)]["status"],
                "entries": entries,
                "corners": {corner: [entry for entry in entries if entry["corner"] == corner]
                            for corner in self.config["corners"]},
            }

    def value(self, name, corner):
        entries = [entry for entry in self.values.get(name, []) if entry["corner"] == corner]
        need(entries, f"{self.config_path}: row '{name}' has no value at {corner}")
        return worst(entries, self.config["specs"][name])["value"]


def corner_cell(row, corner):
    entries = row["corners"][corner]
    if not entries:
        return ""
    pick = worst(entries, row["spec"])
    text = figure(pick["value"])
    if len(entries) > 1:
        text += f" (worst of {len(entries)} samples)"
    return text


def netlist_words(row):
    if row["entries"] and row["bench"] in NO_TRANSISTORS:
        return NO_TRANSISTORS[row["bench"]]
    return ", ".join(sorted({NETLISTS[entry["netlist"]] for entry in row["entries"]})) or "not run"


def status_words(row):
    """The sign-off run's verdict, without its netlist words where the row ran no transistors."""
    if row["bench"] in NO_TRANSISTORS:
        return row["status"].replace(" on the schematic", "")
    return row["status"]


def bench_cell(row, label):
    if row["bench"] in NO_TRANSISTORS:
        return f"`{row['bench']}` ({NO_TRANSISTORS[row['bench']]})"
    return f"`{row['bench']}`{label}"


def results_table(run):
    corners = run.config["corners"]
    lines = ["| Figure | Limit | " + " | ".join(corners) + " | Unit | Bench | Netlist | Status |",
             "|---" * (len(corners) + 6) + "|"]
    for row in run.rows():
        cells = [row["title"], row["limit"]] + [corner_cell(row, corner) for corner in corners]
        cells += [row["unit"], f"`{row['bench']}`{run.bench_label}", netlist_words(row), status_words(row)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary_result(row):
    """One cell for the README: each corner's value, or the worst of the samples."""
    if not row["entries"]:
        return ""
    parts = []
    sampled = any(len(entries) > 1 for entries in row["corners"].values())
    for corner, entries in row["corners"].items():
        if not entries:
            continue
        pick = worst(entries, row["spec"])
        if sampled:
            parts.append(f"{with_unit(figure(pick['value']), row['unit'])}, worst of {len(entries)} samples ({corner})")
        else:
            parts.append(f"{figure(pick['value'])} ({corner})")
    return "; ".join(parts) if sampled else with_unit(", ".join(parts), row["unit"])


def readme_lines(runs):
    lines = []
    for run in runs:
        for row in run.rows():
            cells = [row["title"], with_unit(row["limit"], row["unit"]), summary_result(row),
                     bench_cell(row, run.bench_label) if row["entries"] else "", status_words(row)]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


# Model records

def read_record(path, columns, keys):
    """A model record: '# key = value' header lines, a '# columns = ...' line, then rows of numbers.

    Other '#' lines are free text. A record whose header says 'failed = reason' carries no rows.
    """
    header, rows = {}, []
    for line, text in enumerate(read_text(path).splitlines(), 1):
        at = f"{path}:{line}"
        if not text.strip():
            continue
        if text.startswith("#"):
            key, sep, value = text[1:].partition(" = ")
            if sep and re.fullmatch(r"\s*\w+", key):
                need(key.strip() not in header, f"{at}: '{key.strip()}' given twice")
                header[key.strip()] = value.strip()
            continue
        fields = text.split()
        need(len(fields) == len(columns), f"{at}: {len(fields)} columns where {len(columns)} were expected")
        rows.append([number(field, at) for field in fields])
    need("corner" in header, f"{path}: no corner in the header")
    if "failed" in header:
        need(not rows, f"{path}: a failed record carries rows")
        return {"header": header, "rows": [], "failed": header["failed"]}
    need(header.get("columns", "").split() == columns, f"{path}: the columns are not '{' '.join(columns)}'")
    for key in keys:
        need(key in header, f"{path}: no '{key}' in the header")
    need(rows, f"{path}: no rows")
    return {"header": header, "rows": rows, "failed": None}


def header_number(record, key, path):
    return number(record["header"][key], f"{path}: {key}")


def read_linearity(path):
    record = read_record(path, LINEARITY_COLUMNS, LINEARITY_KEYS)
    if record["failed"]:
        return record
    codes = [row[0] for row in record["rows"]]
    need(all(code == int(code) and 0 <= code <= 1023 for code in codes), f"{path}: a code is not in 0 to 1023")
    need(all(b > a for a, b in zip(codes, codes[1:])), f"{path}: the codes do not rise")
    need(len(codes) >= 1000, f"{path}: {len(codes)} codes, too few for a code-density record")
    for column, name in ((1, "inl"), (2, "dnl")):
        data = [row[column] for row in record["rows"]]
        for key, seen in ((f"{name}_max_lsb", max(data)), (f"{name}_min_lsb", min(data))):
            given = header_number(record, key, path)
            need(abs(given - seen) <= 0.01, f"{path}: {key} is {given} but the rows give {seen}")
            record[key] = given
    return record


def read_spectrum(path):
    record = read_record(path, SPECTRUM_COLUMNS, SPECTRUM_KEYS)
    if record["failed"]:
        return record
    for key in SPECTRUM_KEYS[1:]:
        record[key] = header_number(record, key, path)
    frequencies = [row[0] for row in record["rows"]]
    need(all(b > a for a, b in zip(frequencies, frequencies[1:])), f"{path}: the frequencies do not rise")
    need(frequencies[0] >= 0 and frequencies[-1] <= 0.5 * record["fs_hz"] * 1.0001,
         f"{path}: a frequency lies outside 0 to fs/2")
    need(len(frequencies) >= 64, f"{path}: {len(frequencies)} bins, too few for a spectrum")
    peak = max(record["rows"], key=lambda row: row[1])
    resolution = record["fs_hz"] / record["points"]
    need(abs(peak[0] - record["input_hz"]) <= 2 * resolution,
         f"{path}: the largest bin is at {peak[0]} Hz, not at the input's {record['input_hz']} Hz")
    return record


def read_records(folder, corners):
    records = {}
    for corner in corners:
        found = {}
        for kind, reader in (("linearity", read_linearity), ("spectrum", read_spectrum)):
            path = os.path.join(folder, f"{corner}_{kind}.txt")
            if os.path.exists(path):
                found[kind] = reader(path)
                found[kind]["path"] = path
                need(found[kind]["header"]["corner"] == corner, f"{path}: its corner is not {corner}")
        records[corner] = found
    return records


# Controller sequence

def read_trace(path):
    """The trace of one conversion written by model/cbsc_adc_trace_tb.sv, and the timing it shows."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    need(lines and lines[0].lstrip("# ").split() == TRACE_COLUMNS, f"{path}: not a timing trace")
    samples = []
    for line, text in enumerate(lines[1:], 2):
        fields = text.split()
        need(len(fields) == len(TRACE_COLUMNS), f"{path}:{line}: {len(fields)} fields")
        need(all(re.fullmatch(r"[01]", field) for field in fields[1:2] + fields[3:14]),
             f"{path}:{line}: a logic level is not 0 or 1")
        samples.append([number(field, f"{path}:{line}") for field in fields])
    need(len(samples) >= 24, f"{path}: too short for a conversion")
    column = {name: k for k, name in enumerate(TRACE_COLUMNS)}
    rises = [now[0] for before, now in zip(samples, samples[1:]) if now[column["clk"]] > before[column["clk"]]]
    need(len(rises) >= 12, f"{path}: too few clock edges")
    period_ns = statistics.median(b - a for a, b in zip(rises, rises[1:]))
    counts = sorted({int(row[column["count"]]) for row in samples})
    clocks = counts[-1] + 1
    need(counts == list(range(clocks)), f"{path}: the clock count skips")

    def clocks_with(name):
        return sorted({int(row[column["count"]]) for row in samples if row[column[name]] == 1})

    valid_rises = [now[0] for before, now in zip(samples, samples[1:])
                   if now[column["valid"]] > before[column["valid"]]]
    need(valid_rises, f"{path}: no code was presented")
    transfers = sorted(set(clocks_with("xfer_a")) | set(clocks_with("xfer_b")))
    return {
        "samples": samples,
        "column": column,
        "period_ns": period_ns,
        "clocks": clocks,
        "track_clocks": clocks_with("track"),
        "strobe_clocks": clocks_with("strobe_in"),
        "transfer_clocks": transfers,
        "start_ns": valid_rises[0],
    }


# Ports and their levels

def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    need(match is not None, f"{path}: no subcircuit {name}")
    return match.group(1).split()


def module_ports(path, name):
    text = read_text(path)
    match = re.search(rf"module\s+{name}\s*\((.*?)\);", text, re.S)
    need(match is not None, f"{path}: no module {name}")
    ports = {}
    for direction, width, port in re.findall(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", match.group(1)):
        ports[port] = (direction, width)
    need(ports, f"{path}: module {name} has no ports")
    return ports


def deck_elements(path):
    elements = {}
    for line in re.sub(r"\n\+", " ", read_text(path)).splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "rvi" and not line.startswith("*"):
            elements[fields[0].lower()] = fields[1:]
    return elements


def driven_pins(path):
    """Each pin that a source drives through a resistor: its DC level and the resistance."""
    elements = deck_elements(path)
    pins = {}
    for name, fields in elements.items():
        if name[0] != "r" or len(fields) < 3:
            continue
        source_node, pin, resistance = fields[0], fields[1], fields[2]
        for other, values in elements.items():
            if other[0] == "v" and values[0] == source_node and values[1] == "0":
                level = values[3] if values[2].lower() == "dc" else values[2]
                pins[pin] = {"level": level, "ohms": spice_number(resistance, f"{path}: {name}")}
    currents = {fields[1]: spice_number(fields[2], f"{path}: {name}")
                for name, fields in elements.items() if name[0] == "i" and fields[0] == "0"}
    return pins, currents


def ports_tables(config, paths):
    macro = subckt_ports(paths["stage"], "cbsc_stage")
    controller = module_ports(paths["controller"], "cbsc_ctrl")
    pins, currents = driven_pins(paths["sources"])
    fixture, _ = driven_pins(paths["fixture"])
    deck, _ = driven_pins(paths["staircase"])
    for port in list(macro) + list(controller):
        need(port in PORTS, f"port {port} has no description in doc/datasheet.py")
    vdd = [corner["vdd"] for corner in config["corner"]]
    need("vrefp" in pins and "vrefn" in pins, f"{paths['sources']}: vrefp and vrefn are not driven")
    bottom = spice_number(pins["vrefn"]["level"], "vrefn")
    top = spice_number(pins["vrefp"]["level"], "vrefp")
    need("vin" in deck and "clk" in fixture, "the staircase deck drives no vin or the fixture no clk")
    clock_source = " ".join(deck_elements(paths["fixture"]).get("vclk_src", []))
    rise = re.search(r"pulse\(\s*\S+\s+\S+\s+\S+\s+(\S+)", clock_source)
    need(rise is not None, f"{paths['fixture']}: no clock pulse")

    def level(port):
        if port == "avdd":
            return f"{figure(min(vdd))} to {figure(max(vdd))} V", ohms(pins["avdd"]["ohms"])
        if port == "avss":
            return "0 V", ""
        if port == "vin":
            return f"{figure(bottom)} to {figure(top)} V", ohms(deck["vin"]["ohms"])
        if port in currents:
            return f"{figure(currents[port] * 1e6)} uA", "current source"
        need(port in pins, f"{paths['sources']}: port {port} is not driven")
        return f"{figure(spice_number(pins[port]['level'], port))} V", ohms(pins[port]["ohms"])

    analog = ["| Port | Direction | Function | Level | Bench source |", "|---|---|---|---|---|"]
    for port in macro:
        if PORTS[port][0] in ("supply", "input"):
            value, source = level(port)
            analog.append(f"| {port} | {PORTS[port][0]} | {PORTS[port][1]} | {value} | {source} |")
    for port, (direction, width) in controller.items():
        if port == "clk":
            edge = f"{ohms(fixture[port]['ohms'])}, {figure(spice_number(rise.group(1), 'edge') * 1e9)} ns edges"
            analog.append(f"| {port} | {direction} | {PORTS[port][1]} | 0 to avdd | {edge} |")
        elif port == "rst_n":
            analog.append(f"| {port} | {direction} | {PORTS[port][1]} | 0 to avdd | {ohms(fixture[port]['ohms'])} |")
        elif PORTS[port][0] == "output":
            analog.append(f"| {port}{width} | {direction} | {PORTS[port][1]} | 0 to avdd | |")
    inner = ["| Pin | Direction at the macro | Function |", "|---|---|---|"]
    for port in macro:
        if PORTS[port][0].startswith("macro"):
            inner.append(f"| {port} | {PORTS[port][0].split()[1]} | {PORTS[port][1]} |")
    bits = int(controller["code"][1].strip("[]").split(":")[0]) + 1
    return "\n".join(analog), "\n".join(inner), {"bottom": bottom, "top": top, "bits": bits}


def model_parameters(path, run):
    text = read_text(path)
    match = re.search(r"module\s+cbsc_stage\s*#\((.*?)\)\s*\(", text, re.S)
    need(match is not None, f"{path}: no parameters of cbsc_stage")
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.e]+)", match.group(1))
    need(found, f"{path}: no parameters of cbsc_stage")
    lines = ["| Parameter | Default | Meaning | Result row, least to greatest |", "|---|---|---|---|"]
    for name, default in found:
        need(name in MODEL_PARAMETERS, f"model parameter {name} has no description in doc/datasheet.py")
        related = ""
        if name in PARAMETER_ROWS:
            row = PARAMETER_ROWS[name]
            numbers = [entry["value"] for entry in run.values.get(row, [])]
            unit = run.config["specs"][row].get("unit", "")
            related = f"{TITLES.get(row, row)}: " + (f"{with_unit(figure(min(numbers)), unit)} to "
                                                     f"{with_unit(figure(max(numbers)), unit)}"
                                                     if numbers else "not measured")
        lines.append(f"| {name} | {default} | {MODEL_PARAMETERS[name]} | {related} |")
    return "\n".join(lines)


# Model tables

def model_table(records, corners):
    lines = ["| Corner | INL (LSB) | DNL (LSB) | SNDR (dB) | SNR (dB) | SFDR (dB) | ENOB (bits) | Input |",
             "|---|---|---|---|---|---|---|---|"]
    gaps = []
    for corner in corners:
        linearity = records[corner].get("linearity")
        spectrum = records[corner].get("spectrum")
        cells = [corner]
        if linearity and not linearity["failed"]:
            cells += [signed_pair(linearity["inl_max_lsb"], linearity["inl_min_lsb"]),
                      signed_pair(linearity["dnl_max_lsb"], linearity["dnl_min_lsb"])]
        else:
            cells += ["", ""]
            gaps.append(f"{corner} linearity ({linearity['failed'] if linearity else 'no record'})")
        if spectrum and not spectrum["failed"]:
            cells += [f"{spectrum[key]:.1f}" for key in ("sndr_db", "snr_db", "sfdr_db")] + [f"{spectrum['enob']:.2f}"]
            cells.append(f"{figure(spectrum['input_hz'] / 1e3)} kHz at {figure(spectrum['amplitude_dbfs'])} dBFS, "
                         f"{int(spectrum['points'])} points")
        else:
            cells += ["", "", "", "", ""]
            gaps.append(f"{corner} spectrum ({spectrum['failed'] if spectrum else 'no record'})")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines), gaps


def model_gaps(gaps, corners):
    if not gaps:
        return "Every corner has both records."
    if len(gaps) == 2 * corners and all(gap.endswith("(no record)") for gap in gaps):
        return "The model has written no record yet, so this section has no figures."
    return "These records are missing or failed: " + "; ".join(gaps) + "."


def model_readme_lines(records, corners):
    inl, sndr = [], []
    for corner in corners:
        linearity = records[corner].get("linearity")
        spectrum = records[corner].get("spectrum")
        if linearity and not linearity["failed"]:
            inl.append(f"INL {signed_pair(linearity['inl_max_lsb'], linearity['inl_min_lsb'])} LSB, "
                       f"DNL {signed_pair(linearity['dnl_max_lsb'], linearity['dnl_min_lsb'])} LSB "
                       f"({corner})")
        if spectrum and not spectrum["failed"]:
            sndr.append(f"{spectrum['sndr_db']:.1f} dB ({corner})")
    density = "; ".join(inl) if inl else "no record"
    spectrum_text = ", ".join(sndr) if sndr else "no record"
    source = "model (`doc/records`)"
    return [f"| Code density from the model | | {density} | {source if inl else ''} | not judged by sign-off |",
            f"| SNDR of the model's long record | | {spectrum_text} | {source if sndr else ''} | "
            "not judged by sign-off |"]


def power_table(run, records, trace):
    corner = run.config["corners"][0]
    vdd = run.config["corner"][0]["vdd"]
    current = run.value("supply_current", corner) * 1e-6
    power = current * vdd
    fs = 1e9 / (trace["period_ns"] * trace["clocks"])
    spectrum = records[corner].get("spectrum")
    rows = [("Sampling rate", f"{figure(fs / 1e3)} kS/s", f"{figure(PROTOTYPE['fs_hz'] / 1e6)} MS/s"),
            ("Power", f"{figure(power * 1e6)} uW (avdd, {figure(current * 1e6)} uA at {figure(vdd)} V, {corner})",
             f"{figure(PROTOTYPE['power_w'] * 1e3)} mW")]
    words = {"power_uw": figure(power * 1e6), "fom_words": "not computed, because the model has no spectrum at "
             + corner}
    if spectrum and not spectrum["failed"]:
        need(abs(spectrum["fs_hz"] - fs) <= 1e-3 * fs,
             f"the spectrum record's fs of {spectrum['fs_hz']} Hz is not the controller's {fs} Hz")
        enob = spectrum["enob"]
        fom = power / (fs * 2 ** enob)
        allowed = PROTOTYPE["fom_j"] * fs * 2 ** enob
        rows += [("SNDR", f"{spectrum['sndr_db']:.1f} dB (model, {corner})", f"{figure(PROTOTYPE['sndr_db'])} dB"),
                 ("ENOB", f"{enob:.2f} bits (model, {corner})", f"{figure(PROTOTYPE['enob'])} bits"),
                 ("Figure of merit", f"{figure(fom * 1e12, 3)} pJ/step", f"{figure(PROTOTYPE['fom_j'] * 1e12)} pJ/step")]
        words["fom_words"] = (f"{figure(fom * 1e12, 3)} pJ/step; at the prototype's "
                              f"{figure(PROTOTYPE['fom_j'] * 1e12)} pJ/step our ENOB would allow "
                              f"{figure(allowed * 1e6, 3)} uW")
    else:
        rows += [("Figure of merit", "not computed (no model spectrum)", f"{figure(PROTOTYPE['fom_j'] * 1e12)} pJ/step")]
    linearity = records[corner].get("linearity")
    if linearity and not linearity["failed"]:
        rows += [("INL", f"{signed_pair(linearity['inl_max_lsb'], linearity['inl_min_lsb'])} LSB (model, {corner})",
                  f"{PROTOTYPE['inl']} LSB"),
                 ("DNL", f"{signed_pair(linearity['dnl_max_lsb'], linearity['dnl_min_lsb'])} LSB (model, {corner})",
                  f"{PROTOTYPE['dnl']} LSB")]
    lines = ["| Figure | This converter | Thesis prototype |", "|---|---|---|"]
    lines += [f"| {name} | {ours} | {theirs} |" for name, ours, theirs in rows]
    return "\n".join(lines), words, fs


def area_words(config, core_figures):
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    undrawn = [cell for cell in config["library"].get("cells", []) if cell not in drawn]
    parts = []
    for cell in drawn:
        key = f"{cell}.area_um2"
        if core_figures and key in core_figures:
            parts.append(f"The drawn `{cell}` measures {core_figures[key]:,.0f} um2 "
                         "(signoff's figure from the extracted layout).")
        else:
            parts.append(f"`{cell}` is drawn, but the sign-off run read gave no area for it.")
    parts.append("The other blocks are not drawn yet (" + ", ".join(f"`{cell}`" for cell in undrawn)
                 + "), so the converter's area is not known.")
    return " ".join(parts)


# Plots

def pyplot():
    """matplotlib, imported only when a plot is drawn, so the tables need no more than the standard library."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def timing_plot(trace, path):
    plt = pyplot()
    names = ["clk", "track", "sel_in", "strobe_in", "xfer_a", "xfer_b", "refp", "refn", "status", "hi", "lo", "valid"]
    column = trace["column"]
    start = trace["start_ns"] - 0.25 * trace["period_ns"]
    stop = trace["start_ns"] + (trace["clocks"] + 0.25) * trace["period_ns"]
    rows = [row for row in trace["samples"] if row[0] <= stop]
    figure_, axes = plt.subplots(figsize=(7.5, 4.6))
    for k, name in enumerate(names):
        base = 1.5 * (len(names) - 1 - k)
        times, levels = [], []
        for row in rows:
            if times:
                times.append(max(row[0], start))
                levels.append(levels[-1])
            times.append(max(row[0], start))
            levels.append(base + row[column[name]])
        times.append(stop)
        levels.append(levels[-1])
        axes.plot([(t - trace["start_ns"]) / 1e3 for t in times], levels, linewidth=1.0, color="black")
        axes.text(-0.06 * trace["clocks"] * trace["period_ns"] / 1e3, base + 0.3, name, ha="right", fontsize=8)
    for clock in range(trace["clocks"]):
        middle = (clock + 0.5) * trace["period_ns"] / 1e3
        axes.text(middle, 1.5 * len(names), str(clock), ha="center", fontsize=8, color="grey")
        axes.axvline(clock * trace["period_ns"] / 1e3, color="grey", linewidth=0.4, linestyle=":")
    axes.set_yticks([])
    axes.set_xlim((start - trace["start_ns"]) / 1e3, (stop - trace["start_ns"]) / 1e3)
    axes.set_xlabel("time from the edge that starts clock 0 (us); clock numbers above")
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def linearity_plot(records, corners, path):
    plt = pyplot()
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True)
    for corner in corners:
        record = records[corner].get("linearity")
        if record and not record["failed"]:
            codes = [row[0] for row in record["rows"]]
            upper.plot(codes, [row[1] for row in record["rows"]], linewidth=0.7, label=corner)
            lower.plot(codes, [row[2] for row in record["rows"]], linewidth=0.7, label=corner)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Code density from the model")
    upper.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def spectrum_plot(record, corner, path):
    plt = pyplot()
    figure_, axes = plt.subplots(figsize=(6.5, 3.4))
    axes.plot([row[0] / 1e3 for row in record["rows"]], [row[1] for row in record["rows"]], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model spectrum at {corner}, {int(record['points'])} points")
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


# Document

def fill(template, values, path):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    missing = sorted(used - set(values))
    need(not missing, f"{path}: no value for {', '.join(missing)}")
    unused = sorted(set(values) - used)
    need(not unused, f"{path}: no place for {', '.join(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: values[match.group(1)], template)


def replace_between_marks(text, body, path):
    need(text.count(BEGIN_MARK) == 1 and text.count(END_MARK) == 1, f"{path}: the results marks are missing")
    head, rest = text.split(BEGIN_MARK)
    _, tail = rest.split(END_MARK)
    return head + BEGIN_MARK + "\n" + body + "\n" + END_MARK + tail


def build(arguments):
    paths = {
        "stage": os.path.join(ROOT, "ip", "cbsc_stage.spice"),
        "controller": os.path.join(ROOT, "ip", "cbsc_ctrl.sv"),
        "sources": os.path.join(ROOT, "benches", "sources.spice"),
        "fixture": os.path.join(ROOT, "benches", "fixture.spice"),
        "staircase": os.path.join(ROOT, "benches", "staircase.sp"),
        "model": os.path.join(ROOT, "model", "cbsc_adc_behavioural.sv"),
    }
    converter = Run(os.path.join(ROOT, "signoff", "cbsc_adc.toml"), os.path.join(arguments.signoff, "cbsc_adc"))
    core_folder = os.path.join(arguments.signoff, "cbsc_core")
    core = Run(os.path.join(ROOT, "signoff", "cbsc_core.toml"), core_folder, " (cbsc_core)")
    core_figures = read_figures(os.path.join(core_folder, "report.json"))
    corners = converter.config["corners"]
    records = read_records(arguments.records, corners)
    trace = read_trace(arguments.trace)
    ports, pins, levels = ports_tables(converter.config, paths)
    model, gaps = model_table(records, corners)
    power, power_words, fs = power_table(converter, records, trace)

    plots = []
    if any(records[corner].get("linearity") and not records[corner]["linearity"]["failed"] for corner in corners):
        plots.append("![INL and DNL from the model](datasheet_linearity.png)")
    first = records[corners[0]].get("spectrum")
    if first and not first["failed"]:
        plots.append(f"![Model spectrum at {corners[0]}](datasheet_spectrum.png)")

    tracks = trace["track_clocks"]
    transfers = trace["transfer_clocks"]
    values = {
        "bits": str(levels["bits"]),
        "sample_rate": f"{figure(fs / 1e3)} kS/s",
        "clock": f"{figure(1e3 / trace['period_ns'])} MHz",
        "clocks": str(trace["clocks"]),
        "span": f"{figure(levels['top'] - levels['bottom'])} V",
        "bottom": f"{figure(levels['bottom'])} V",
        "top": f"{figure(levels['top'])} V",
        "ports": ports,
        "pins": pins,
        "track_clocks": f"{tracks[0]} and {tracks[-1]}" if len(tracks) == 2 else ", ".join(map(str, tracks)),
        "sample_clock": str(tracks[-1] + 1),
        "strobe_clock": ", ".join(map(str, trace["strobe_clocks"])),
        "transfers": str(len(transfers)),
        "first_transfer": str(transfers[0]),
        "last_transfer": str(transfers[-1]),
        "results": results_table(converter),
        "core_results": results_table(core),
        "model": model,
        "model_plots": "\n\n".join(plots) if plots else "There is no model record to plot yet.",
        "model_gaps": model_gaps(gaps, len(corners)),
        "power": power,
        "power_uw": power_words["power_uw"],
        "fom_words": power_words["fom_words"],
        "area": area_words(converter.config, core_figures),
        "parameters": model_parameters(paths["model"], converter),
        "generated": "Generated by doc/datasheet.py (make datasheet) from the sign-off runs of "
                     "signoff/cbsc_adc.toml and signoff/cbsc_core.toml, the model's records in doc/records and "
                     "the behavioural controller trace; edit doc/datasheet.md.in, not this file.",
    }
    template_path = os.path.join(ROOT, "doc", "datasheet.md.in")
    sheet = fill(read_text(template_path), values, template_path)
    readme = replace_between_marks(read_text(arguments.readme),
                                   "\n".join(["| Row | Limit | Result | Bench | Status |", "|---|---|---|---|---|"]
                                             + readme_lines([converter, core])
                                             + model_readme_lines(records, corners)),
                                   arguments.readme)
    return sheet, readme, records, trace, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder holding the cbsc_adc and cbsc_core sign-off runs")
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"))
    parser.add_argument("--trace", default=os.path.join(ROOT, "build", "timing_trace.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--tables-only", action="store_true", help="write no plots (no matplotlib needed)")
    arguments = parser.parse_args(argv)

    try:
        sheet, readme, records, trace, corners = build(arguments)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Plots first, so a missing matplotlib leaves the old tables in place
    if not arguments.tables_only:
        timing_plot(trace, os.path.join(arguments.out, "datasheet_timing.png"))
        if any(records[corner].get("linearity") and not records[corner]["linearity"]["failed"] for corner in corners):
            linearity_plot(records, corners, os.path.join(arguments.out, "datasheet_linearity.png"))
        first = records[corners[0]].get("spectrum")
        if first and not first["failed"]:
            spectrum_plot(first, corners[0], os.path.join(arguments.out, "datasheet_spectrum.png"))

    with open(os.path.join(arguments.out, "datasheet.md"), "w") as stream:
        stream.write(sheet)
    with open(arguments.readme, "w") as stream:
        stream.write(readme)
    print(f"datasheet: wrote {relative(os.path.join(arguments.out, 'datasheet.md'))} and the results table of "
          f"{relative(arguments.readme)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
