"""Writes ip/switch_drivers.spice from a compact gate list; run as: python3 tools/switch_drivers.py FILE"""
import sys


def p(key, default):
    """A size with its name, kept so the sizes read alike in the list below."""
    return default

NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"
lines = []
count = [0]

def fmt(x):
    s = f"{x:.4f}".rstrip('0').rstrip('.')
    return s

def dev(name, d, g, s, kind, w, l=0.15, note=None):
    b = "avss" if kind == 'n' else "avdd"
    model = NF if kind == 'n' else PF
    a = w * 0.29
    per = 2 * (w + 0.29)
    t = (f"x{name} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} "
         f"ad={fmt(a)} as={fmt(a)} pd={fmt(per)} ps={fmt(per)}")
    if note:
        t += f" $ {note}"
    lines.append(t)
    count[0] += 1

def inv(name, out, inp, wn, wp, ln=0.15, lp=0.15, note=None, pnote=None):
    dev(name + "n", out, inp, "avss", 'n', wn, ln, note)
    dev(name + "p", out, inp, "avdd", 'p', wp, lp, pnote)

def nand2(name, out, a, b, wn, wp, ln=0.15, lp=0.15, note=None):
    # a next to the output
    dev(name + "n0", out, a, name + "_s", 'n', wn, ln, note)
    dev(name + "n1", name + "_s", b, "avss", 'n', wn, ln)
    dev(name + "p0", out, a, "avdd", 'p', wp, lp)
    dev(name + "p1", out, b, "avdd", 'p', wp, lp)

def nor2(name, out, a, b, wn, wp, ln=0.15, lp=0.15, note=None):
    dev(name + "p0", out, a, name + "_s", 'p', wp, lp, note)
    dev(name + "p1", name + "_s", b, "avdd", 'p', wp, lp)
    dev(name + "n0", out, a, "avss", 'n', wn, ln)
    dev(name + "n1", out, b, "avss", 'n', wn, ln)

def norn(name, out, ins, wn, wp, ln=0.15, lp=0.15, note=None):
    # ins[0] next to the output
    nodes = [out] + [f"{name}_s{i}" for i in range(len(ins) - 1)] + ["avdd"]
    for i, x in enumerate(ins):
        dev(f"{name}p{i}", nodes[i], x, nodes[i + 1], 'p', wp, lp, note if i == 0 else None)
    for i, x in enumerate(ins):
        dev(f"{name}n{i}", out, x, "avss", 'n', wn, ln)

def label(t):
    lines.append("")
    lines.append(f"* {t}")

def comment(t):
    lines.append(f"* {t}")

lines.append("* CBSC switch drivers with break-before-make; written by tools/switch_drivers.py, edit that file")
lines.append("")
lines.append(".subckt switch_drivers track xfer_a xfer_b refp refn sel_in top_a top_b ptr_a preset")
lines.append("+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a")
lines.append("+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b")
lines.append("+ gtop_a_p gtop_b_p gcmp_a gcmp_a_p gcmp_b gcmp_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset")
lines.append("+ swap_a swap_b gtop_a gtop_b avdd avss")

# ---------------------------------------------------------------- inputs
label("input buffers")
inv("ixfa", "xfer_a_n", "xfer_a", 0.42, 0.84, note="minimum")
inv("ixfb", "xfer_b_n", "xfer_b", 0.42, 0.84, note="minimum")
inv("itrk", "track_n", "track", 0.84, 1.68, note="four gate inputs")
inv("irefp", "refp_n", "refp", 0.42, 0.84, note="minimum")

label("reference select")
comment("A newly selected reference is asserted a few tenths of a nanosecond late, after the")
comment("pair whose transfer ends at the same edge has opened its reference switch. refp wins")
comment("if both inputs are high.")
ls_p = p('sel_lp', 0.2); ls_n = p('sel_ln', 1.2)
inv("isrp", "sel_refp", "refp_n", 0.42, 0.42, lp=p('selp_lp', 0.45), pnote="long pull-up, slow to select")
nor2("iscm", "sel_vcm", "refp", "refn", 0.42, 0.42, lp=ls_p, note="long pull-up, slow to select")
nand2("isrn", "sel_refn_n", "refn", "refp_n", 0.42, 0.84, ln=ls_n, note="long pull-down, slow to select")

# ---------------------------------------------------------------- top plates
label("top-plate switches")
inv("itopa0", "gtop_a_p", "top_a", 0.84, 1.68, note="3 um pfet gate, about 10 fF")
inv("itopa1", "gtop_a", "gtop_a_p", 0.84, 1.68)
inv("itopb0", "gtop_b_p", "top_b", 0.84, 1.68, note="3 um pfet gate, about 10 fF")
inv("itopb1", "gtop_b", "gtop_b_p", 0.84, 1.68)

label("top-plate hold-off")
comment("hold_* stays high until the top-plate gate has been low for at least 2 ns, and rises")
comment("again at once when that gate rises. A pair leaving its load phase keeps its bottom")
comment("plates on vout while hold is high, in case S comes after the clock edge.")
ld = p('dly_l', 4.5)
inv("ihoa0", "ready_a", "gtop_a", 0.42, 0.42, lp=ld, pnote="slow pull-up, 2.7 ns at ff_hot")
inv("ihoa1", "hold_a", "ready_a", p('hold_n', 1.5), p('hold_p', 3.0), note="wide, its input load sets the delay")
inv("ihob0", "ready_b", "gtop_b", 0.42, 0.42, lp=ld, pnote="slow pull-up, 2.7 ns at ff_hot")
inv("ihob1", "hold_b", "ready_b", p('hold_n', 1.5), p('hold_p', 3.0), note="wide, its input load sets the delay")

# ---------------------------------------------------------------- pair A
label("pair A to vin")
comment("Every switch group closes only once the groups that share a plate with it have opened,")
comment("sensed at their gate nodes. Closing is slow and opening fast in each group gate.")
comment("A closes to vin when idle or tracking.")
wn = p('vin_n', 0.84); wp = p('vin_p', 1.0)
dev("ivina_n0", "gvin_a", "track_n", "ivina_s0", 'n', wn, 0.15, "2 x 1 um nfet gates and the inverter")
dev("ivina_n1", "ivina_s0", "xfer_a", "avss", 'n', wn)
dev("ivina_n2", "ivina_s0", "xfer_b", "avss", 'n', wn)
dev("ivina_n3", "gvin_a", "gload_a", "avss", 'n', wn)
dev("ivina_n4", "gvin_a", "gxfer_a", "avss", 'n', wn)
dev("ivina_p0", "ivina_s1", "track_n", "avdd", 'p', wp, p('vin_l', 0.15), "slow four-high make")
dev("ivina_p1", "ivina_s2", "xfer_a", "avdd", 'p', wp, p('vin_l', 0.15))
dev("ivina_p2", "ivina_s1", "xfer_b", "ivina_s2", 'p', wp, p('vin_l', 0.15))
dev("ivina_p3", "ivina_s3", "gload_a", "ivina_s1", 'p', wp, p('vin_l', 0.15))
dev("ivina_p4", "gvin_a", "gxfer_a", "ivina_s3", 'p', wp, p('vin_l', 0.15))
inv("ovina", "gvin_a_p", "gvin_a", 0.84, 1.68, note="2 x 2 um pfet gates")

label("pair A to vout, wide")
comment("Loads while xfer_b, and after xfer_a until hold_a falls.")
wn = p('lda_n', 1.0); wp = p('lda_p', 4.0)
dev("ilda_n0", "gload_a_p", "track_n", "ilda_s0", 'n', wn, 0.15, "slow series make")
dev("ilda_n1", "ilda_s0", "xfer_b", "ilda_s1", 'n', wn)
dev("ilda_n2", "ilda_s0", "xfer_a", "ilda_s2", 'n', wn)
dev("ilda_n3", "ilda_s2", "hold_a", "ilda_s1", 'n', wn)
dev("ilda_n4", "ilda_s1", "gvin_a_p", "ilda_s3", 'n', wn)
dev("ilda_n5", "ilda_s3", "gxfer_a_p", "avss", 'n', wn)
dev("ilda_p0", "gload_a_p", "track_n", "avdd", 'p', wp, 0.15, "2 x 12 um pfet gates, about 100 fF")
dev("ilda_p1", "gload_a_p", "xfer_b", "ilda_s4", 'p', wp)
dev("ilda_p2", "ilda_s4", "xfer_a", "avdd", 'p', wp)
dev("ilda_p3", "ilda_s4", "hold_a", "avdd", 'p', wp)
dev("ilda_p4", "gload_a_p", "gvin_a_p", "avdd", 'p', p('lda_ps', 1.0))
dev("ilda_p5", "gload_a_p", "gxfer_a_p", "avdd", 'p', p('lda_ps', 1.0))
inv("olda", "gload_a", "gload_a_p", p('ldn_n', 1.5), p('ldn_p', 3.0), note="2 x 8 um nfet gates")

label("pair A transfer")
comment("The group closes a few tenths of a nanosecond after the load or vin switches open,")
comment("once the reference select has settled.")
norn("ienxa", "en_xa", ["xfer_a_n", "track", "gload_a", "gvin_a"], 0.42, p('en_w', 0.84), lp=p('ena_l', 0.25),
     note="long four-high pull-up sets the make delay")
inv("oxfap", "gxfer_a_p", "en_xa", 1.0, 2.0, note="7 um pfet gate, about 25 fF")
inv("oxfan", "gxfer_a", "gxfer_a_p", 0.84, 1.68)
nand2("orpa", "grefp_a_p", "en_xa", "sel_refp", 1.0, 1.0, note="4 um pfet gate")
nand2("ocma", "gvcm_a_p", "en_xa", "sel_vcm", 2.0, 2.0, note="12 um pfet gate, about 45 fF")
inv("ocman", "gvcm_a", "gvcm_a_p", 0.84, 1.68)
nor2("orna", "grefn_a", "gxfer_a_p", "sel_refn_n", 0.42, 1.68, note="2 um nfet gate")

# ---------------------------------------------------------------- pair B
label("pair B to vout, wide")
comment("Loads unless xfer_b with hold_b low.")
wn = p('ldb_n', 1.0); wp = p('ldb_p', 4.0)
dev("ildb_n0", "gload_b_p", "xfer_b_n", "ildb_s0", 'n', wn, 0.15, "slow series make")
dev("ildb_n1", "gload_b_p", "hold_b", "ildb_s0", 'n', wn)
dev("ildb_n2", "ildb_s0", "gxfer_b_p", "avss", 'n', wn)
dev("ildb_p0", "gload_b_p", "xfer_b_n", "ildb_s1", 'p', wp, 0.15, "2 x 12 um pfet gates, about 100 fF")
dev("ildb_p1", "ildb_s1", "hold_b", "avdd", 'p', wp)
dev("ildb_p2", "gload_b_p", "gxfer_b_p", "avdd", 'p', p('lda_ps', 1.0))
inv("oldb", "gload_b", "gload_b_p", p('ldn_n', 1.5), p('ldn_p', 3.0), note="2 x 8 um nfet gates")

label("pair B transfer")
norn("ienxb", "en_xb", ["xfer_b_n", "gload_b"], 0.42, p('en_w', 0.84), lp=p('enb_l', 0.5),
     note="long pull-up sets the make delay")
inv("oxfbp", "gxfer_b_p", "en_xb", 1.0, 2.0, note="7 um pfet gate, about 25 fF")
inv("oxfbn", "gxfer_b", "gxfer_b_p", 0.84, 1.68)
nand2("orpb", "grefp_b_p", "en_xb", "sel_refp", 1.0, 1.0, note="4 um pfet gate")
nand2("ocmb", "gvcm_b_p", "en_xb", "sel_vcm", 2.0, 2.0, note="12 um pfet gate, about 45 fF")
inv("ocmbn", "gvcm_b", "gvcm_b_p", 0.84, 1.68)
nor2("ornb", "grefn_b", "gxfer_b_p", "sel_refn_n", 0.42, 1.68, note="2 um nfet gate")

# ---------------------------------------------------------------- swap
label("role swap done")
comment("Rises after the transfer group of one pair and the load switches of the other have closed.")
nor2("oswa", "swap_a", "gxfer_a_p", "gload_b_p", 1.0, p("sw_p", 1.5), note="about 80 fF of logic inputs")
nor2("oswb", "swap_b", "gxfer_b_p", "gload_a_p", 1.0, p("sw_p", 1.5), note="about 80 fF of logic inputs")

# ---------------------------------------------------------------- cmp / bit
label("comparator input select")
nor2("ocpb", "gcmp_b", "ptr_a", "gcmp_a", 0.42, 0.84, lp=p("mk_l", 0.3), note="long pull-up slows the make")
inv("ocpbp", "gcmp_b_p", "gcmp_b", 0.42, 0.84)
nand2("ocpa", "gcmp_a_p", "ptr_a", "gcmp_b_p", 0.42, 0.84, ln=p("mk_l", 0.3), note="long pull-down slows the make")
inv("ocpan", "gcmp_a", "gcmp_a_p", 0.42, 0.84)

label("bit comparator input select")
nor2("obto", "gbit_vout", "sel_in", "gbit_vin", 0.42, 0.84, lp=p("mk_l", 0.3), note="long pull-up slows the make")
inv("obtop", "gbit_vout_p", "gbit_vout", 0.42, 0.84)
nand2("obti", "gbit_vin_p", "sel_in", "gbit_vout_p", 0.42, 0.84, ln=p("mk_l", 0.3), note="long pull-down slows the make")
inv("obtin", "gbit_vin", "gbit_vin_p", 0.42, 0.84)

label("preset")
inv("ipre", "preset_n", "preset", 0.42, 0.84, note="minimum")
inv("opre", "gpreset", "preset_n", 1.0, 2.0, note="4 um nfet gate")

lines.append("")
lines.append(".ends switch_drivers")
if len(sys.argv) != 2:
    sys.exit("usage: python3 tools/switch_drivers.py FILE")
with open(sys.argv[1], "w") as netlist:
    netlist.write("\n".join(lines) + "\n")
