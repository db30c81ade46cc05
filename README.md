# eldlogratio

eldlogratio is a dual-input log-ratio photocurrent front end in IHP SG13G2
(sg13_lv devices, 1.08 V to 1.32 V, 0 C to 70 C). Two photodiode currents
enter through matched weak-inversion PMOS transdiodes in the feedback of a
fully differential folded-cascode OTA, so the log stage gives V(logp) −
V(logn) = n·V_T·ln(Iy/Ix). A two-stage Miller amplifier adds a gain of eight
for the ADC, which gives 250 mV per neper at the output at typical (bench
function, log stage extracted). A test path forces the ratios 1/4, 1 and 2 from the
reference current under a SystemVerilog sequencer, so that a tester can fit
offset and slope.

```
 cathode    cathode        quiet photodiode bias of their own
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

bias: 1 uA in, plain mirrors out, vcm from a buffered bandgap
sequencer: clk, rst_n and test_en in, test, enables and ready out
```

## Results

Every figure below comes from one run of `signoff run
signoff/eldlogratio.toml`, at the typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case
passives) corners, with the log stage drawn and extracted (capacitance only)
and the other blocks as schematics. The stability and lost-current benches
break loops and probe devices inside the log stage, so they use its
schematic leaves. The model's figures come from its block runs at each
corner (bench model). Mismatch rows use 30 fixed-seed samples at typical.
The worst corner is given.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| function_tt: ratio error after the tester fit, whole circuit with sequencer | at most 1 % | 0.29 % | tt | function |
| function: the same at every corner | at most 1 % | 0.37 % | slow | function |
| conformance: ratio error after the tester fit, Iy 20 nA to 400 nA, Ix 125 nA | at most 1 % | 0.37 % | slow | conformance |
| conformance_mismatch: the same in every one of 30 samples | at most 1 % | 0.61 % | tt, sample 12 | conformance |
| offset at the log-stage output, Iy = Ix = 125 nA, sigma | at most 3 mV | 1.72 mV | tt, 30 samples | offset |
| phase margin, log loop, 20 nA to 400 nA (schematic leaves) | at least 50 deg | 72.4 deg | fast, 20 nA | stability |
| phase margin, log-stage CMFB loop (schematic leaves) | at least 50 deg | 87.3 deg | tt, 20 nA | stability |
| phase margin, gain-stage loop, with and without signal | at least 50 deg | 61.0 deg | fast | stability |
| phase margin, gain-stage CMFB loop, with and without signal | at least 50 deg | 62.9 deg | fast | stability |
| pm_vcm: phase margin of the vcm follower with its loads (schematic leaves) | at least 50 deg | 76.7 deg | slow | stability |
| pm_ref: phase margin of the bandgap loop that sets vcm | at least 50 deg | 75.0 deg | slow | stability |
| -3 dB bandwidth at Iy = Ix = 20 nA | at least 2 kHz | 3.70 kHz | fast | response |
| bandwidth_out: the same at outp − outn | at least 2 kHz | 3.70 kHz | fast | response |
| rms ratio noise from .noise, 10 Hz to 1 kHz, 20 nA (an estimate) | at most 0.08 % | 0.075 % | slow | noise |
| supply_ripple: ratio error for 10 mV on VDD at 1 kHz and 10 kHz, Iy 20 nA, Ix 125 nA, iref from a PMOS mirror | at most 0.1 % | 0.033 % | tt | ripple |
| vcm_slow: vcm at slow | at most 0.51 V | 0.478 V | slow | stability |
| vcm_fast: vcm at fast | at least 0.47 V | 0.481 V | fast | stability |
| margin_slow_hot: least V_DS − V_DSsat of the log OTA's and the gain stage's signal devices, ss, 1.08 V, 70 C (schematic leaves) | at least 0 mV | 7.4 mV | gain-stage sense pair, 400 nA | stability |
| margin_fast_cold: the same at ff, 1.08 V, 0 C (schematic leaves) | at least 0 mV | 25.5 mV | log folding sources, 20 nA | stability |
| output_room: outp and outn from either rail, Iy 400 nA against Ix 20 nA and the reverse | at least 100 mV | 60.8 mV, unmet | fast | room |
| test ratio 1/4, sigma of its error | at most 1 % | 0.27 % | tt, 30 samples | ratios |
| test ratio 1, sigma of its error | at most 1 % | 0.17 % | tt, 30 samples | ratios |
| test ratio 2, sigma of its error | at most 1 % | 0.15 % | tt, 30 samples | ratios |
| power at 1.2 V, test mode off | at most 50 uW | 16.6 uW | tt | power |
| leakage of the test path into an input, 70 C | at most 0.2 nA | 0.052 nA | fast | leakage |
| lost_current: current that leaves an input other than through its transdiode, 20 nA (schematic leaves) | at most 0.15 nA | 0.070 nA | fast | lost |
| sequencer testbench, failed checks | 0 | 0 | Icarus | sequencer |
| sequencer outputs unknown after reset | 0 | 0 | Icarus | sequencer |
| model: the model against the transistors on the log transfer, at the log-stage output | at most 0.5 mV | 0.062 mV | tt | model |
| model_noise: the model's rms ratio noise, 10 Hz to 1 kHz, 20 nA | at most 0.08 % | 0.075 % | slow | model |
| tracking (stretch): ratio error over 0 C to 70 C after a 27 C fit with PTAT slope, model | at most 3 % | 1.56 % | slow | model |
| sequencer, violations left after routing | 0 | 0 | | flow |
| sequencer setup slack, 1 MHz clock, 5 % derate | at least 0 ns | 798.86 ns | slow | flow |
| sequencer hold slack, 1 MHz clock, 5 % derate | at least 0 ns | 0.14 ns | fast | flow |
| conformance_wide (stretch): ratio error after the fit, 2 nA to 2 uA, at the log-stage output | at most 1 % | 5.17 %, unmet | tt | wide |

The slow and fast corners of the sequencer rows are those of the kit's flow
(Liberty at 1.08 V and 125 C, and at 1.32 V and −40 C), not the analog
ones. The stretch row conformance_wide is not met and stands in
`signoff/pending`. The trade behind it is in the design failures.

Rows conformance_mismatch, lost_current, model_noise, supply_ripple,
bandwidth_out, vcm_slow, vcm_fast, pm_vcm, pm_ref, margin_slow_hot,
margin_fast_cold and output_room are the project's own. The margin rows run
on the slow and fast corners' passives at the crossings of 1.08 V with
70 C and with 0 C. Row output_room is unmet and stands in
`signoff/pending`, because the gain stage's output common mode still sits
at vcm. Every
other row is met, and a stretch row gates nothing. One planted fault,
gain_pair_area, is no longer caught since the log OTA's noise was lowered
(the model's noise reads 0.0791 % at slow under it), and it stands as a
listed miss in `signoff/pending`, so `signoff run
signoff/eldlogratio.toml` ends in SIGNOFF OPEN, not SIGNOFF PASS. A second
fault, ota_pair_length, moves the same row and is caught (0.0833 % at
slow). The drawn log stage has a configuration of its own,
`signoff/logstage.toml`, which passes the kit's DRC deck, LVS, extraction
and its row (the -3 dB bandwidth of the log stage alone, 3.25 kHz at fast,
at least 2 kHz), with the verdict SIGNOFF PASS.

vcm is referenced to VSS and does not follow VDD, and the photodiode
cathodes must sit on a quiet bias of their own: with the cathodes on VDD,
10 mV of ripple at 1 kHz costs 2.6 % in ratio at Iy 20 nA and Ix 125 nA
(bench ripple, typical). The design target of 0.07 % for the noise row is
met at typical (0.070 %) and fast (0.066 %) but not at slow (0.075 %),
for the reasons and attempts in the design failures. vcm comes from a
bandgap of kit pnp diodes and rhigh ratios and reads 0.477 V to 0.482 V at
every corner and at all eight crossings of process, supply and
temperature without mismatch (a sigma of 7.6 mV over 30 samples at
typical, bench ratios, bias block on its schematic), and the iref pin sits
at 0.38 V to 0.46 V (bench stability, `make crossings`). The margin rows'
design target of 30 mV is not met (7.4 mV and 25.5 mV), as the design
failures record. A test run must start at least 1.2 ms after the supply
has come up, because the log OTA takes about 1 ms to slew its loads to
their common mode.

The figures of the whole circuit (row function) come from bench `function`:
the front end with its sequencer in Icarus through d_cosim, started from a
supply ramp, runs the test sequence, the bench tester fits offset and slope,
and Iy then steps through 20, 50, 125, 250 and 400 nA against Ix = 125 nA.
The datasheet is in [doc/datasheet.md](doc/datasheet.md).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
design machines. It runs every bench at every corner, holds each figure to
the specification's limits, and compares the locked limits. Only a last line
of SIGNOFF PASS is signed off. A row or part that is open stands in
`signoff/pending` with its figure and reason, and CI prints that list.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make function` | the main job: the whole front end at the typical corner, printing the tester fit and the ratio error at each Iy step |
| `make test` | the tests: the unit tests (pytest), the own check of LU.b and wide-metal spacing on the drawn log stage, then `signoff run` on every configuration in `signoff/` |
| `make flow` | the sequencer through the kit's OpenROAD flow into `build/flow/`, printing the violations left after routing and the worst slacks at slow and fast |
| `make gds`, `make layout-png` | the log stage's GDS from its Magic script into `build/gds/`, and its picture in `doc/` |
| `make plots` | the datasheet's curves from the last whole `signoff run` |
| `make crossings`, `make conformance-mismatch`, `make function-mismatch`, `make function-isolate`, `make supply-mismatch`, `make sampling`, `make gain-startup` | runs outside CI whose results are recorded in the datasheet |

Every target makes the project's own Python environment in `build/venv`
from `requirements.txt` on first use, and runs the benches' scripts with it,
so the Python packages (numpy, scipy, pytest, klayout and matplotlib) come
from PyPI, where every one is served. `bash .ci/run` installs the system
packages that the tests use (make, git, patch and Python with its venv
module) and runs `make test`. The tools that no package provides must be on
the path: ngspice 45, xschem, Icarus Verilog 13, Magic, Netgen, KLayout,
OpenROAD, Yosys 0.69 and signoff, with the IHP SG13G2 PDK under `$PDK_ROOT`
and the OpenROAD flow scripts under `$FLOW_HOME`.

## Contents

| Folder | Content |
|---|---|
| `cells/` | xschem cells: logota, logcmfb, transdiodes and the drawn logstage that holds them, gainamp, gaindivider, testpath, bias; the scripts that type out the regular ones |
| `spice/` | the subcircuits above the leaves: gainstage and the top level frontend |
| `layout/` | the Magic script of the log stage and the own check of LU.b and wide-metal spacing |
| `crossings/` | the configuration that adds the crossings of passives against transistors, outside CI |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's configuration, constraints and run script for the kit's OpenROAD flow |
| `benches/` | ngspice decks of every bench, the model's block decks in `benches/model/`, and the sequencer testbench |
| `eldlogratio/` | the bench tester, the measurements that the benches call, the model of errors and noise with its block runs, and the flow report reader |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, the datasheet's plots, and the scripts that collect mismatch samples and rerun them with one block's mismatch taken out |
