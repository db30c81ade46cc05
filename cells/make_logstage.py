#!/usr/bin/env python3
"""Type out the log-stage leaf schematics (logota, logcmfb, transdiodes)."""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"


class Sheet:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def pins(self, ports):
        for index, (kind, net) in enumerate(ports, start=1):
            self.lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * (index - 1)} 0 0 {{name=p{index} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, name, kind, w, l, ng, d, g, s, b, text):
        symbol, model = (NMOS, "sg13_lv_nmos") if kind == "n" else (PMOS, "sg13_lv_pmos")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        self.note(x + 40, y - 60, text)

    def cmim(self, x, y, name, side, w, plus, minus, text):
        self.lines.append(f"C {{{CMIM}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={side} m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.note(x + 20, y + 40, text)

    def text(self):
        return "\n".join(self.lines) + "\n"


PUNIT = dict(w="0.65u", l="130u", ng=1)
NUNIT = dict(w="0.25u", l="40u", ng=1)
SINK = dict(w="0.15u", l="130u", ng=1)


def logota():
    sheet = Sheet()
    sheet.pins([("ipin", "inx"), ("ipin", "iny"), ("opin", "logp"), ("opin", "logn"),
                ("ipin", "cmfb"), ("ipin", "ibias"), ("iopin", "vdd"), ("iopin", "vss")])

    # bias
    sheet.mos(0, -600, "MPB", "p", "5.2u", "130u", 8, "ibias", "ibias", "vdd", "vdd",
              "100 nA diode, eight fingers of the 12.5 nA pmos unit")
    sheet.mos(200, -600, "MPT", "p", **PUNIT, d="nbias", g="ibias", s="vdd", b="vdd",
              text="pmos unit, long for a low gm")
    sheet.mos(400, -600, "MNT", "n", **NUNIT, d="nbias", g="nbias", s="vss", b="vss",
              text="nmos unit diode for the tail")
    sheet.mos(600, -600, "MPNC", "p", **PUNIT, d="ncasc", g="ibias", s="vdd", b="vdd",
              text="pmos unit")
    sheet.mos(800, -600, "MNCB", "n", "0.15u", "100u", 1, "ncasc", "ncasc", "vss", "vss",
              "sets ncasc so that the sinks and their cascodes keep about 60 mV each at fast and vcm 0.47 v")
    sheet.mos(1000, -600, "MNPC", "n", **NUNIT, d="pcasc", g="nbias", s="vss", b="vss",
              text="nmos unit")
    sheet.mos(1200, -600, "MPCB", "p", "0.46u", "62u", 1, "pcasc", "pcasc", "vdd", "vdd",
              "sets pcasc so that the pair at ss, 1.08 v, 70 c and 400 na and the folding sources at ff, "
              "1.08 v, 0 c keep about equal margins, since one pcasc moves both")

    # input pair and tail
    sheet.mos(0, -300, "M1", "n", "20u", "4u", 4, "fold_p", "inx", "tail", "vss",
              "80 um2 for offset and flicker, deep weak inversion at 6.25 nA")
    sheet.mos(200, -300, "M2", "n", "20u", "4u", 4, "fold_n", "iny", "tail", "vss", "as m1")
    sheet.mos(400, -300, "MTC", "n", "4u", "1u", 1, "tail", "ncasc", "tail_source", "vss",
              "holds mt near the drain voltage of mnt, so the tail matches the cmfb share")
    sheet.mos(600, -300, "MT", "n", **NUNIT, d="tail_source", g="nbias", s="vss", b="vss",
              text="nmos unit, 12.5 nA tail")

    # folding sources
    sheet.mos(0, 0, "MP1", "p", **PUNIT, d="fold_p", g="ibias", s="vdd", b="vdd",
              text="pmos unit at 12.5 nA, long for a low gm and large for a low flicker")
    sheet.mos(200, 0, "MP2", "p", **PUNIT, d="fold_n", g="ibias", s="vdd", b="vdd", text="as mp1")

    # cascodes
    sheet.mos(400, 0, "MPC1", "p", "4u", "1u", 1, "logp", "pcasc", "fold_p", "vdd",
              "wide for a low vsg")
    sheet.mos(600, 0, "MPC2", "p", "4u", "1u", 1, "logn", "pcasc", "fold_n", "vdd", "as mpc1")
    sheet.mos(800, 0, "MNC1", "n", "4u", "1u", 1, "logp", "ncasc", "sink_p", "vss",
              "wide for a low vgs")
    sheet.mos(1000, 0, "MNC2", "n", "4u", "1u", 1, "logn", "ncasc", "sink_n", "vss", "as mnc1")

    # output sinks
    sheet.mos(0, 300, "MS1", "n", **SINK, d="sink_p", g="cmfb", s="vss", b="vss",
              text="sink unit at 6.25 nA set by the cmfb, long and narrow for a low gm")
    sheet.mos(200, 300, "MS2", "n", **SINK, d="sink_n", g="cmfb", s="vss", b="vss", text="as ms1")

    # output loads
    side = "57.7e-6"
    sheet.cmim(400, 300, "CLP1", side, side, "logp", "vss",
               "two halves of the 10 pF load, sets the unity-gain frequency")
    sheet.cmim(600, 300, "CLP2", side, side, "logp", "vss", "as clp1")
    sheet.cmim(800, 300, "CLN1", side, side, "logn", "vss", "as clp1")
    sheet.cmim(1000, 300, "CLN2", side, side, "logn", "vss", "as clp1")
    return sheet


def logcmfb():
    sheet = Sheet()
    sheet.pins([("ipin", "logp"), ("ipin", "logn"), ("ipin", "vcm"), ("ipin", "ibias"),
                ("opin", "cmfb"), ("iopin", "vdd"), ("iopin", "vss")])

    # tails
    sheet.mos(0, -600, "MCT1", "p", **PUNIT, d="tail_logp", g="ibias", s="vdd", b="vdd",
              text="pmos unit, 12.5 nA")
    sheet.mos(200, -600, "MCT2", "p", **PUNIT, d="tail_logn", g="ibias", s="vdd", b="vdd",
              text="as mct1")

    # sense pairs
    sheet.mos(0, -300, "MCA1", "p", "4u", "2u", 1, "vss", "logp", "tail_logp", "tail_logp",
              "own well for a low vsg at the slow corner")
    sheet.mos(200, -300, "MCB1", "p", "4u", "2u", 1, "cmfb", "vcm", "tail_logp", "tail_logp",
              "as mca1")
    sheet.mos(400, -300, "MCA2", "p", "4u", "2u", 1, "vss", "logn", "tail_logn", "tail_logn",
              "as mca1")
    sheet.mos(600, -300, "MCB2", "p", "4u", "2u", 1, "cmfb", "vcm", "tail_logn", "tail_logn",
              "as mca1")

    # control diode
    sheet.mos(800, -300, "MCD", "n", "0.3u", "130u", 2, "cmfb", "cmfb", "vss", "vss",
              "two sink units, so each sink takes half of 12.5 nA")
    return sheet


def transdiodes():
    sheet = Sheet()
    sheet.pins([("iopin", "inx"), ("iopin", "iny"), ("ipin", "logp"), ("ipin", "logn"),
                ("iopin", "vss")])

    # matched halves
    half = dict(w="50u", l="1u", ng=4)
    sheet.mos(0, -300, "MX1", "p", **half, d="vss", g="logp", s="inx", b="inx",
              text="half of mx, w/l 100 keeps the curvature at 400 nA in budget, w of 100 um holds the drain-edge leak near 0.1 nA")
    sheet.mos(200, -300, "MX2", "p", **half, d="vss", g="logp", s="inx", b="inx", text="as mx1")
    sheet.mos(400, -300, "MY1", "p", **half, d="vss", g="logn", s="iny", b="iny", text="as mx1")
    sheet.mos(600, -300, "MY2", "p", **half, d="vss", g="logn", s="iny", b="iny", text="as mx1")
    return sheet


def main():
    cells = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for name, build in (("logota", logota), ("logcmfb", logcmfb), ("transdiodes", transdiodes)):
        sheet = build()
        sheet.note(-400, -700, "generated by cells/make_logstage.py, edit the script and run it again")
        (cells / f"{name}.sch").write_text(sheet.text())


if __name__ == "__main__":
    main()
