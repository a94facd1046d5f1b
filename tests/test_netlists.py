import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IP = os.path.join(ROOT, "ip")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation without a line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and body lines of every .subckt in the text."""
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["body"].append(words)
    return found


def port_mismatches(parent, library):
    """Instances in parent whose node count differs from their subcircuit's ports."""
    wrong = []
    for words in parent["body"]:
        if words[0][0].lower() != "x":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        cell = nodes[-1]
        if cell in library and len(nodes) - 1 != len(library[cell]["ports"]):
            wrong.append(words[0])
    return wrong


def mosfets_without_junctions(cell):
    """MOSFETs of a subcircuit that lack any of ad, as, pd and ps."""
    wrong = []
    for words in cell["body"]:
        if words[0][0].lower() == "x" and re.search(r"__[np]fet_", " ".join(words)):
            given = {w.split("=")[0].lower() for w in words if "=" in w}
            if not {"ad", "as", "pd", "ps"} <= given:
                wrong.append(words[0])
    return wrong


def read_library():
    library = {}
    for name in sorted(os.listdir(IP)):
        if name.endswith(".spice"):
            with open(os.path.join(IP, name)) as handle:
                library.update(subcircuits(handle.read()))
    return library


def test_stage_instances_match_their_ports():
    library = read_library()
    assert "switch_drivers" in library and "cbsc_logic" in library
    assert port_mismatches(library["cbsc_stage"], library) == []


def test_every_mosfet_of_the_logic_and_drivers_has_junctions():
    library = read_library()
    for cell in ("switch_drivers", "cbsc_logic"):
        assert library[cell]["body"], cell
        assert mosfets_without_junctions(library[cell]) == []


def test_tail_select_is_one_inverter_pair_from_the_pointer():
    drivers = read_library()["switch_drivers"]
    assert "gcmp_a_p" not in drivers["ports"] and "gcmp_b_p" not in drivers["ports"]
    gates = {}
    for words in drivers["body"]:
        if words[1] in ("gcmp_a", "gcmp_b") and re.search(r"__[np]fet_", " ".join(words)):
            gates.setdefault(words[1], set()).add(words[2])
    assert gates == {"gcmp_b": {"ptr_a"}, "gcmp_a": {"gcmp_b"}}


def test_checks_catch_a_short_instance_and_a_missing_junction():
    text = """.subckt leaf a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58
.ends leaf
.subckt top a b c
xleaf a b
+ leaf
.ends top
"""
    library = subcircuits(text)
    assert port_mismatches(library["top"], library) == ["xleaf"]
    assert mosfets_without_junctions(library["leaf"]) == ["xm1"]


def test_a_garbled_continuation_fails():
    with pytest.raises(ValueError):
        logical_lines("+ a b c\n")
