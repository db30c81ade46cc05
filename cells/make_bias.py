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
    ("iopin", "vdd"), ("iopin", "vss"),
]

lines = [HEADER.rstrip("\n")]
label_count = 0


def label(x, y, net, flip=1):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def note(x, y, text):
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.15 0.15 {{}}")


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


def resistor(name, x, y, top, bottom, length, text=None):
    lines.append("")
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
                 f"{{name={name} w=0.5e-6 l={length} model=rhigh body=vss spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if text:
        note(x + 20, y - 10, text)


def wire_cap(name, x, y, net, value):
    lines.append("")
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
    label(x, y - 30, net)
    label(x, y + 30, "vss")


for index, (kind, net) in enumerate(PINS):
    lines.append(f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")

lines.append("")
lines.append("T {reference and its copies} -20 -120 0 0 0.4 0.4 {}")
mos("nmos", "MNREF", 0, 0, "iref", "iref", "vss", "vss", "0.5u", "40u", 1,
    "1 uA less the divider and gate leakage, narrow and long so that slow cold and fast hot dies give nearly one gate voltage")
mos("nmos", "MNGAIN", 400, 0, "igain", "iref", "vss", "vss", "0.5u", "37.8u", 1,
    "1 uA, shorter than the diode by the share that the divider and gate leakage take")
mos("nmos", "MNFEED", 800, 0, "feed_gate", "iref", "vss", "vss", "0.3u", "185u", 1,
    "130 nA, narrower than the diode so that its gate leaks a third as much at fast, which holds mnlog within 3 % of 100 nA")

lines.append("")
lines.append("T {pmos feed} -20 280 0 0 0.4 0.4 {}")
mos("pmos", "MPFEED", 0, 400, "feed_gate", "feed_gate", "vdd", "vdd", "8u", "2u", 2,
    "diode, two 65 nA fingers, short to come up fast at wake")
mos("pmos", "MPCOPY", 400, 400, "sink_gate", "feed_gate", "vdd", "vdd", "4u", "2u", 1,
    "65 nA, one finger")
mos("pmos", "MPTAIL", 800, 400, "buffer_tail", "feed_gate", "vdd", "vdd", "32u", "2u", 8,
    "515 nA, eight fingers, sets the buffer's output resistance near 150 k")

lines.append("")
lines.append("T {log and test sinks} -20 680 0 0 0.4 0.4 {}")
mos("nmos", "MNSINK", 0, 800, "sink_gate", "sink_gate", "vss", "vss", "0.3u", "80u", 1,
    "65 nA diode, long and narrow, low enough in gate voltage for the drains of mnlog and mntest")
mos("nmos", "MNLOG", 400, 800, "ilog", "sink_gate", "vss", "vss", "0.3u", "50u", 1,
    "100 nA")
mos("nmos", "MNTEST", 800, 800, "itest", "gate_test", "vss", "vss", "0.3u", "40u", 1,
    "130 nA")

lines.append("")
lines.append("T {test sink gate} -20 1080 0 0 0.4 0.4 {}")
mos("nmos", "MNPASS", 0, 1200, "gate_test", "test", "sink_gate", "vss", "0.5u", "0.13u", 1,
    "gate pass, carries no dc")
mos("pmos", "MPPASS", 400, 1200, "gate_test", "test_b", "sink_gate", "vdd", "1u", "0.13u", 1,
    "gate pass, pmos half")
mos("nmos", "MNOFF", 800, 1200, "gate_test", "test_b", "vss", "vss", "0.5u", "0.13u", 1,
    "holds the test sink off")

lines.append("")
lines.append("T {vcm divider} -20 1480 0 0 0.4 0.4 {}")
note(-20, 1530, "vcm is a fixed fraction of the reference diode's gate voltage, which moves little between "
     "slow and fast. the reference current runs that diode itself, because a copy fed through a pmos mirror "
     "followed vdd by 1.5 %. a replica of the transdiodes was not used, because its vcm rises above 0.63 v "
     "at fast, which leaves the log input pair in triode and the gain stage near the rail at 70 c and 1.08 v.")
nodes = ["iref"] + [f"upper_{k}" for k in range(1, 12)] + ["tap"] \
    + [f"lower_{k}" for k in range(1, 16)] + ["vss"]
for k in range(28):
    text = None
    if k == 0:
        text = "765 k unit, sixteen of twenty-eight, 21 M so that the divider takes about 40 nA of the reference"
    elif k == 12:
        text = "lower leg, sixteen units"
    resistor(f"RV{k + 1}", 300 * (k % 10), 1700 + 200 * (k // 10), nodes[k], nodes[k + 1], "236e-6", text)

lines.append("")
lines.append("T {vcm buffer} -20 2380 0 0 0.4 0.4 {}")
note(-20, 2430, "the gain stage couples about 50 fF from vdd into vcm, so the divider's 5.2 M cannot drive vcm itself. "
     "the follower's feedback input is the port vcm_sense, which the level above ties to vcm, so that the stability bench can break the loop there")
mos("pmos", "MPIN1", 0, 2500, "buffer_load", "tap", "buffer_tail", "buffer_tail", "10u", "2u", 2,
    "weak inversion for the most gm at 250 nA, well on the tail to keep vdd off the tap")
mos("pmos", "MPIN2", 400, 2500, "vcm", "vcm_sense", "buffer_tail", "buffer_tail", "10u", "2u", 2,
    "same as its pair")
mos("nmos", "MNLOAD1", 0, 2800, "buffer_load", "buffer_load", "vss", "vss", "2u", "10u", 1,
    "mirror load, long for low offset")
mos("nmos", "MNLOAD2", 400, 2800, "vcm", "buffer_load", "vss", "vss", "2u", "10u", 1,
    "same as its pair")

lines.append("")
lines.append("T {wire loads} -20 3080 0 0 0.4 0.4 {}")
wire_cap("Cwire_iref", 0, 3200, "iref", "10f")
wire_cap("Cwire_gate_test", 200, 3200, "gate_test", "5f")
wire_cap("Cwire_vcm", 400, 3200, "vcm", "20f")
wire_cap("Cwire_tap", 600, 3200, "tap", "5f")
wire_cap("Cwire_sink_gate", 800, 3200, "sink_gate", "5f")

note(-20, -200, "generated by cells/make_bias.py, edit the script and run it again")
sys.stdout.write("\n".join(lines) + "\n")
