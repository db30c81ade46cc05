# eldlogratio

eldlogratio is a dual-input log-ratio photocurrent front end in IHP SG13G2
(sg13_lv devices, 1.08 V to 1.32 V, 0 C to 70 C). Two photodiode currents
enter through matched weak-inversion PMOS transdiodes in the feedback of a
fully differential folded-cascode OTA, so the log stage gives
V(logp) − V(logn) = n·V_T·ln(Iy/Ix), about 32 mV per neper at 27 C. A
two-stage Miller amplifier adds a gain of eight for the ADC. A test path
forces the ratios 1/4, 1 and 2 from the reference current under a
SystemVerilog sequencer, so that a tester can fit offset and slope.

```
 VDD        VDD
  |          |
 PDx        PDy            photodiodes, current and 10 pF each
  |pdx       |pdy
+-+----------+--------------------------+   test, enable_quarter, enable_unity,
|  testpath  input mux, PMOS ratio array|<-- enable_double, through kit buffers
+-+inx-------+iny-----------------------+
  |          |
+-+----------+--------------------------+
|  logstage  folded-cascode OTA, CMFB,  |<-- vcm, 100 nA
|            transdiodes MX and MY      |
+-+logp------+logn----------------------+
  |          |
+-+----------+--------------------------+
|  gainstage two-stage Miller amplifier,|<-- vcm, 1 uA
|            gain 8, CMFB               |
+-+outp------+outn----------------------+
  |          |
  ADC, 2 pF each side

bias: 1 uA in, plain mirrors out, vcm = 0.45·VDD divider
sequencer: clk, rst_n and test_en in, test, enables and ready out
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) in one
run of `signoff run signoff/eldlogratio.toml`, at the typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V,
70 C, best-case passives) corners. Mismatch rows use 30 fixed-seed samples at
typical. The worst corner is given.

RESULTS_TABLE

The figures of the whole circuit (row function) come from bench `function`:
the front end with its sequencer in Icarus through d_cosim, started from a
supply ramp, runs the test sequence, the bench tester fits offset and slope,
and Iy then steps through 20, 50, 125, 250 and 400 nA against Ix = 125 nA.
The datasheet is in [doc/datasheet.md](doc/datasheet.md).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
design machines. It runs every bench at every corner, holds each figure to
the specification's limits, and compares the locked limits. Only a last line
of SIGNOFF PASS is signed off. Until every row of the specification is built
and met, the verdict is SIGNOFF OPEN, and `signoff/pending` lists each row
or part that is open, with its figure and reason.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make function` | the main job: the whole front end at the typical corner, printing the tester fit and the ratio error at each Iy step |
| `make test` | the tests: the unit tests of the measurement code (pytest), then `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what the tests use and runs `make test`. The tools
that no package provides must be on the path: ngspice 45, xschem, Icarus
Verilog 13 and signoff, with the IHP SG13G2 PDK under `$PDK_ROOT`. The
Python packages (numpy, scipy, pytest, and matplotlib for `make plots`) come
from PyPI, as named in `requirements.txt`, and every one is served.

## Contents

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells: logota, logcmfb, transdiodes, gainamp, gaindivider, testpath, bias; the scripts that type out the regular ones |
| `spice/` | the subcircuits above the leaves: logstage, gainstage and the top level frontend |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of every bench, and the sequencer testbench |
| `eldlogratio/` | the bench tester and the measurements that the benches call |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and the datasheet's plots |
