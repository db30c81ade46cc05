"""Type out cells/bias.sch: python3 cells/make_bias.py > cells/bias.sch"""

import sys

HEADER = """v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

PINS = [
    ("iopin", "iref"), ("iopin", "ilog"), ("iopin", "igain"), ("iopin", "itest"),
    ("ipin", "test"), ("ipin", "test_b"), ("opin", "vcm"), ("ipin", "vcm_sense"),
    ("opin", "ref_drive"), ("ipin", "ref_gate"), ("iopin", "vdd"), ("iopin", "vss"),
]

# one unit of the reference mirror, 125 nA
UNIT_W, UNIT_L = "0.5u", "40u"

# one rhigh unit, about 68 k at typical
RESISTOR_L = "21e-6"

lines = [HEADER.rstrip("\n")]
label_count = 0


def label(x, y, net, flip=1):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def note(x, y, text):
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.15 0.15 {{}}")


def title(x, y, text):
    lines.append("")
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.4 0.4 {{}}")


def mos(kind, name, x, y, drain, gate, source, body, w, l, ng, text=None):
    lines.append("")
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 "
                 f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    label(x + 20, y - 30, top)
    label(x - 20, y, gate, 0)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, body)
    if text:
        note(x - 20, y + 50, text)


def pnp(name, x, y, emitter, text=None):
    lines.append("")
    lines.append(f"C {{sg13g2_pr/pnpMPA.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=pnpMPA spiceprefix=X w=2.0e-6 l=2.0e-6 m=1}}")
    label(x + 20, y - 30, emitter)
    label(x - 20, y, "vss", 0)
    label(x + 20, y + 30, "vss")
    if text:
        note(x - 20, y + 50, text)


def resistor(name, x, y, top, bottom, text=None):
    lines.append("")
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
                 f"{{name={name} w=0.5e-6 l={RESISTOR_L} model=rhigh body=vss spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if text:
        note(x + 20, y - 10, text)


def string(prefix, x, y, top, bottom, count, stem, text=None):
    nodes = [top] + [f"{stem}_{k}" for k in range(1, count)] + [bottom]
    for k in range(count):
        resistor(f"{prefix}{k + 1}", x + 150 * (k % 20), y + 150 * (k // 20), nodes[k], nodes[k + 1],
                 text if k == 0 else None)


def mim(name, x, y, top, bottom, side, text=None):
    lines.append("")
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_cmim w={side} l={side} m=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if text:
        note(x + 20, y + 50, text)


def wire_cap(name, x, y, net, value):
    lines.append("")
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
    label(x, y - 30, net)
    label(x, y + 30, "vss")


for index, (kind, net) in enumerate(PINS):
    lines.append(f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")

title(-20, -120, "reference and its copies")
note(-20, -80, "every copy is a whole number of one 0.5 um by 40 um unit at 125 nA, so that the ratios hold "
     "over process and temperature. eight units in parallel keep the iref pin between 0.38 v and 0.46 v.")
for k in range(8):
    mos("nmos", f"MNREF{k + 1}", 250 * k, 0, "iref", "iref", "vss", "vss", UNIT_W, UNIT_L, 1,
        "reference diode, one unit" if k == 0 else None)
for k in range(8):
    mos("nmos", f"MNGAIN{k + 1}", 250 * k, 200, "igain", "iref", "vss", "vss", UNIT_W, UNIT_L, 1,
        "igain, eight units for 1 uA" if k == 0 else None)
mos("nmos", "MNFEED", 0, 400, "feed_gate", "iref", "vss", "vss", UNIT_W, UNIT_L, 1,
    "125 nA into the pmos feed")
mos("nmos", "MNLOG", 250, 400, "ilog", "iref", "vss", "vss", UNIT_W, "52u", 1,
    "100 nA, one unit lengthened to 52 um, 99 nA to 102 nA over the corners")
mos("nmos", "MNTEST", 500, 400, "itest", "gate_test", "vss", "vss", UNIT_W, UNIT_L, 1,
    "125 nA for the test array, one unit")
mos("nmos", "MNCASC", 750, 400, "casc_gate", "iref", "vss", "vss", UNIT_W, UNIT_L, 1,
    "125 nA for the cascode bias")

title(-20, 580, "test sink gate")
mos("nmos", "MNPASS", 0, 700, "gate_test", "test", "iref", "vss", "0.5u", "0.13u", 1,
    "gate pass, carries no dc")
mos("pmos", "MPPASS", 250, 700, "gate_test", "test_b", "iref", "vdd", "1u", "0.13u", 1,
    "gate pass, pmos half")
mos("nmos", "MNOFF", 500, 700, "gate_test", "test_b", "vss", "vss", "0.5u", "0.13u", 1,
    "holds the test sink off")

title(-20, 880, "pmos feed")
mos("pmos", "MPFEED", 0, 1000, "feed_gate", "feed_gate", "vdd", "vdd", "8u", "2u", 2,
    "diode, two 62.5 nA fingers, short to come up fast at wake")
mos("pmos", "MPTAIL", 250, 1000, "buffer_tail", "feed_gate", "vdd", "vdd", "32u", "2u", 8,
    "500 nA, eight fingers, sets the buffer's output resistance near 150 k")
mos("pmos", "MPSTART", 500, 1000, "start", "feed_gate", "vdd", "vdd", "8u", "2u", 2,
    "125 nA, the start-up threshold")
mos("pmos", "MPCASC", 750, 1000, "casc_gate", "casc_gate", "vdd", "vdd", "0.5u", "12u", 1,
    "long diode, which leaves the core sources 0.18 v to 0.24 v of drain voltage")

title(-20, 1180, "vcm reference")
note(-20, 1220, "vcm is the output of a current-mode bandgap, vcm = R3 (V_EB / R2 + V_T ln(8) / R1), so that it "
     "depends on resistor ratios and on one pnp's V_EB, and the spread of rhigh (0.68 to 1.33 of typical) drops out. "
     "it reads 0.477 v to 0.482 v over ss and ff, 0 c to 70 c and either supply, lowest on slow dies when hot, "
     "where the log ota's input pair has the least room. every source is cascoded, because the "
     "sources of the core sit at 0.36 v drain voltage on a slow die at 1.08 v and their output conductance "
     "let vdd into vcm with 5e-3 v/v.")
note(-20, 1260, "the amplifier's output is the port ref_drive and the gates of the sources are the port ref_gate. "
     "the level above ties them, so that the stability bench can break the loop there.")
mos("pmos", "MPA", 0, 1400, "source_a", "ref_gate", "vdd", "vdd", "12u", "6u", 2,
    "core source, long for matching, 350 nA to 700 nA over the resistor corners")
mos("pmos", "MPB", 250, 1400, "source_b", "ref_gate", "vdd", "vdd", "12u", "6u", 2, "same as mpa")
mos("pmos", "MPO", 500, 1400, "source_o", "ref_gate", "vdd", "vdd", "12u", "6u", 2,
    "output source, same as mpa")
mos("pmos", "MPT", 750, 1400, "source_t", "ref_gate", "vdd", "vdd", "6u", "6u", 1,
    "half of the core current for the amplifier's tail")
mos("pmos", "MPCA", 0, 1650, "core_a", "casc_gate", "source_a", "vdd", "12u", "2u", 2,
    "cascode, wide and short for little drain voltage")
mos("pmos", "MPCB", 250, 1650, "core_b", "casc_gate", "source_b", "vdd", "12u", "2u", 2, "same as mpca")
mos("pmos", "MPCO", 500, 1650, "tap", "casc_gate", "source_o", "vdd", "12u", "2u", 2, "same as mpca")
mos("pmos", "MPCT", 750, 1650, "tail_gate", "casc_gate", "source_t", "vdd", "6u", "2u", 1,
    "half of mpca")

pnp("Q1", 0, 1900, "core_a", "one unit")
for k in range(8):
    pnp(f"Q2_{k + 1}", 250 + 150 * k, 1900, "core_e", "eight units around q1" if k == 0 else None)

string("R1_", 0, 2150, "core_b", "core_e", 4, "r1",
       "R1, four units, sets the ptat share of about 200 nA")
string("R2A_", 0, 2400, "core_a", "vss", 38, "r2a",
       "R2 of branch a, 38 units, 9.5 times R1 for a flat vcm")
string("R2B_", 0, 2800, "core_b", "vss", 37, "r2b",
       "R2 of branch b, one unit short of branch a")
note(-20, 2760, "R2 of branch b is one unit shorter than that of branch a. without the pnps conducting, the two "
     "nodes then differ by about 2.5 % of their level, in the sense that raises the current, so that the core "
     "leaves the low state in which both branches carry their current in R2 alone. the offset moves vcm by 11 mv, "
     "which R3 takes up.")
string("R3_", 0, 3200, "tap", "vss", 15, "r3",
       "R3, fifteen units for 0.48 v")

title(-20, 3580, "amplifier")
mos("nmos", "MA1", 0, 3700, "amp_mirror", "core_b", "amp_tail", "vss", "8u", "4u", 2,
    "nmos pair, since its inputs sit at V_EB, 0.6 v to 0.73 v")
mos("nmos", "MA2", 250, 3700, "ref_drive", "core_a", "amp_tail", "vss", "8u", "4u", 2, "same as its pair")
mos("pmos", "MAL1", 0, 3950, "amp_mirror", "amp_mirror", "vdd", "vdd", "3u", "6u", 1,
    "mirror load at the core's current density, so that both pair drains sit at one level at every corner")
mos("pmos", "MAL2", 250, 3950, "ref_drive", "amp_mirror", "vdd", "vdd", "3u", "6u", 1, "same as its pair")
mos("nmos", "MNTD", 500, 3700, "tail_gate", "tail_gate", "vss", "vss", "1u", "20u", 1,
    "tail diode, fed from mpct")
mos("nmos", "MNT", 750, 3700, "amp_tail", "tail_gate", "vss", "vss", "1u", "20u", 1,
    "tail, the half core current")
mim("CC", 500, 3950, "ref_gate", "vdd", "40e-6", "2.4 pf, dominant pole, to vdd so that the gates follow the supply")
note(-20, 4050, "the tail follows the core current, not the reference, because a fixed tail left the load's "
     "gate voltage 25 mv from that of the sources at fast, and the pair's output conductance then turned the "
     "supply into 0.8 mv/v of input offset.")

title(-20, 4180, "start-up")
note(-20, 4220, "while the core current is under about 250 nA, mnsense sinks less than the 125 nA of mpstart, "
     "start rises and mnsu pulls the gates of the sources down to core_a. the threshold lies between about "
     "170 nA, under which the amplifier's pair is cut off, and the 350 nA that the core carries on a slow die when cold.")
mos("nmos", "MNSENSE", 0, 4350, "start", "tail_gate", "vss", "vss", "1u", "20u", 1,
    "copy of the tail diode, the half core current")
mos("nmos", "MNSU", 250, 4350, "ref_gate", "start", "core_a", "vss", "0.5u", "10u", 1,
    "source on core_a, so that it is held 0.6 v below threshold once running and leaks nothing at fast")

title(-20, 4530, "vcm buffer")
note(-20, 4580, "the gain stage couples about 50 fF from vdd into vcm, so the reference's 1 M at tap cannot "
     "drive vcm itself. the follower's feedback input is the port vcm_sense, which the level above ties to vcm, "
     "so that the stability bench can break the loop there")
mos("pmos", "MPIN1", 0, 4700, "buffer_load", "tap", "buffer_tail", "buffer_tail", "10u", "2u", 2,
    "weak inversion for the most gm at 250 nA, well on the tail to keep vdd off the tap")
mos("pmos", "MPIN2", 250, 4700, "vcm", "vcm_sense", "buffer_tail", "buffer_tail", "10u", "2u", 2,
    "same as its pair")
mos("nmos", "MNLOAD1", 0, 4950, "buffer_load", "buffer_load", "vss", "vss", "2u", "10u", 1,
    "mirror load, long for low offset")
mos("nmos", "MNLOAD2", 250, 4950, "vcm", "buffer_load", "vss", "vss", "2u", "10u", 1,
    "same as its pair")
mim("CV", 500, 4950, "vcm", "vss", "30e-6", "1.35 pf, holds the margin above 70 degrees without the gain stage's gate")

title(-20, 5130, "wire loads")
for index, (net, value) in enumerate([
        ("iref", "10f"), ("gate_test", "5f"), ("vcm", "20f"), ("tap", "10f"), ("core_a", "10f"),
        ("core_b", "10f"), ("ref_gate", "20f"), ("ref_drive", "5f"), ("casc_gate", "10f"),
        ("tail_gate", "5f"), ("start", "5f")]):
    wire_cap(f"Cwire_{net}", 200 * index, 5250, net, value)

note(-20, -200, "generated by cells/make_bias.py, edit the script and run it again")
sys.stdout.write("\n".join(lines) + "\n")
