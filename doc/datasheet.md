# eldlogratio datasheet

eldlogratio turns two photodiode currents into a differential voltage
proportional to ln(Iy/Ix). The reference channel Ix is nominally 125 nA and
the signal channel Iy spans 20 nA to 400 nA. It is built from sg13_lv
devices of IHP SG13G2 and runs from 1.08 V to 1.32 V over 0 C to 70 C.

The log stage is drawn and extracted (capacitance only). The other blocks
are simulated from their schematics. Each table names the run that made its
figures and says which netlist the log stage was.

## Operation

Each photodiode current flows into its input from a cathode at a positive
bias. A PMOS transdiode (MX, MY) takes that current from the input node to
VSS. Its source and its own n-well sit on the input node, its gate on an
output of the log OTA. The OTA holds inx and iny at one level and its CMFB
sets the output common mode to vcm, so

    V(logp) − V(logn) = n·V_T·ln(Iy/Ix)

and the transdiodes' specific current cancels. The gain stage multiplies
this by the divider ratio of eight, less a little for its finite loop gain, and
drives the ADC at vcm = 0.45·VDD. The tester's fit removes the offset and
the slope, so neither n nor the gain needs to be exact.

Each transdiode is 100 um by 1 um, in two halves. That W/L keeps the
curvature of moderate inversion at 400 nA inside the ratio budget, and the
width holds the drain junction's loss at fast and 70 C near 0.1 nA.

In test mode the input mux disconnects each photodiode into a dump PMOS
with its gate on vcm, of the transdiode's size, so that the photodiode node
stays near the input level. A PMOS mirror array takes 125 nA from the bias
block into a diode of four units and drives four units into inx and one,
four or eight units into iny.

## Ports of frontend

| Port | Direction | Function |
|---|---|---|
| pdx, pdy | in | photodiode anodes, Ix and Iy flow in |
| logp, logn | out | log-stage outputs, gates only |
| outp, outn | out | to the ADC, 2 pF each side |
| iref | in | 1 uA reference current into the bias block |
| test | in | 1 selects test mode, from the sequencer |
| enable_quarter, enable_unity, enable_double | in | ratio select, one-hot while test is 1, from the sequencer |
| vdd, vss | supply | 1.08 V to 1.32 V |

The four logic inputs drive the switches through kit standard cells
(sg13g2_buf_1 and sg13g2_inv_1) inside frontend.

## Sequencer

| Port | Direction | Function |
|---|---|---|
| clk | in | 32.768 kHz at most |
| rst_n | in | asynchronous reset, active low |
| test_en | in | a rising edge starts one test run |
| test, enable_quarter, enable_unity, enable_double | out | to frontend |
| ready | out | high in idle, low from the start of a run until the inputs have recovered |

The highest operating clock is 32.768 kHz. Each state holds for 32 clock
cycles (0.98 ms at 32.768 kHz), which the log loop needs to settle at the
test currents. The timing constraint of 1 MHz is margin for the logic only,
and a faster clock shortens the holds below what the analog path needs.

A run steps through the ratios 1/4, 1 and 2, then clears test and holds
ready low for one more hold period while the input nodes settle. test_en is
synchronised by two flip-flops. A rising edge of test_en, seen in idle after
test_en has been low, starts exactly one run. Changes of test_en during a
run are ignored, a level held high after a run starts no second one, and
test_en must go low before another run. A test_en already high when reset is
released starts nothing until it has gone low. The tester reads the three
settled outputs at the end of each hold.

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD
flow (platform ihp-sg13g2) from `flow/config.mk`, with `flow/constraint.sdc`
as its constraints. The clock is constrained to 1 MHz with a derate of 5 %,
early and late, on cells and nets. rst_n and test_en are asynchronous to
clk, so their paths are checked for setup and recovery against an input
delay of 200 ns, but not for hold or removal. The outputs have an output
delay of 200 ns and a load of 10 fF. The flow repairs and times the slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners together, with a
hold margin of 0.1 ns. Bench flow gave these figures:

| Quantity | Value |
|---|---|
| cells after synthesis | 71 |
| standard cells after routing, fill cells aside | 87 |
| die (um) | 141.12 by 147.42 |
| core, inside the power ring (um) | 100.8 by 102.06 |
| violations left after detailed routing | 0 |
| worst setup slack, slow and fast (ns) | 798.862, 799.448 |
| worst hold slack, slow and fast (ns) | 0.422, 0.141 |

The die is much larger than the cells need, because the kit's power ring
wants a core of at least 100 um with about 20 um around it.

## Characteristics

All figures in this table come from one run of `signoff run
signoff/eldlogratio.toml`, with the log stage extracted and the other
blocks as schematics. The stability and lost-current benches are the
exceptions, since they break loops and probe devices inside the log stage.
They use its schematic leaves (logota, logcmfb and transdiodes). Corners:
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and
fast (ff, 1.32 V, 70 C, best-case passives). Ix is 125 nA unless stated.

| Quantity | tt | slow | fast | Bench |
|---|---|---|---|---|
| slope at outp − outn, from the tester fit (mV per neper) | 249.4 | 225.2 | 287.5 | function |
| offset at outp − outn, from the tester fit, no mismatch (mV) | 0.10 | 0.21 | −0.08 | function |
| ratio error after the fit, worst of Iy 20 nA to 400 nA (%) | 0.27 | 0.37 | 0.33 | function |
| the same from the DC transfer (%) | 0.29 | 0.38 | 0.39 | conformance |
| output settled within 0.1 % of ratio after test mode, Iy = 20 nA (us) | 301 | 315 | 288 | function |
| lowest and highest level of outp and outn after test mode (V) | 0.307, 0.765 | 0.277, 0.689 | 0.329, 0.857 | function |
| −3 dB bandwidth, Iy = Ix = 20 nA (kHz) | 3.99 | 3.88 | 3.93 | response |
| rms ratio noise, 10 Hz to 1 kHz, Iy = Ix = 20 nA, from .noise (%) | 0.072 | 0.077 | 0.068 | noise |
| phase margin, log loop, 20 / 100 / 400 nA (deg), schematic leaves | 73.3 / 86.3 / 89.0 | 74.8 / 86.7 / 89.1 | 71.6 / 86.0 / 89.0 | stability |
| phase margin, log-stage CMFB, 20 nA (deg), schematic leaves | 88.1 | 88.3 | 88.2 | stability |
| phase margin, gain loop, worst of no signal, Iy 20 nA and Iy 400 nA (deg) | 66.0 | 69.7 | 61.9 | stability |
| phase margin, gain-stage CMFB, worst of the same (deg) | 70.7 | 75.2 | 64.0 | stability |
| current lost from an input, Iy = Ix = 20 nA (nA), schematic leaves | 0.029 | 0.014 | 0.128 | lost |
| leakage of the test path into an input at 70 C (nA) | 0.016 | 0.015 | 0.015 | leakage |
| supply power, test mode off (uW) | 13.4 | | | power |

The mismatch rows run 30 fixed-seed samples at typical, in the same run.

| Quantity | sigma | Bench |
|---|---|---|
| offset at the log-stage output, Iy = Ix = 125 nA (mV) | 1.22 | offset |
| error of the test ratio 1/4 (%) | 0.22 | ratios |
| error of the test ratio 1 (%) | 0.15 | ratios |
| error of the test ratio 2 (%) | 0.12 | ratios |

Row conformance_mismatch holds every one of 30 fixed-seed samples of the
conformance bench at typical within 1 %. The worst is 0.61 %.

The noise figure is an estimate from .noise at the gain-stage output,
divided by the slope there, so it holds the gain stage's noise too. The
photocurrent's own shot noise is left out of it.

## Current lost from the inputs

Bench lost reads, at each input, the photocurrent less the channel current
of the two transdiode halves, and splits the difference by mechanism. The
figures below are the worse input at fast (70 C) from the same run, on the
schematic leaves of the log stage with the well junctions of the drawn
islands.

| Mechanism | Current (nA) |
|---|---|
| drain junction of MX, at the gate edge | 0.106 |
| gate tunnelling from the source and the well | 0.009 |
| well junction to the substrate (kit diode, 14.6 um by 7.46 um per half) | 0.006 |
| OTA input gate | 0.003 |
| test path, net | 0.009 |
| total, photocurrent less channel current | 0.128 |

The kit has no plain n-well diode, so the outer junction of its isolation
box stands in for the well junction. The test path's share is the
difference of ammeters at its input and its output, and can have either
sign.

## Layout

The log stage is one cell of 293.2 um by 207.4 um (60,739 um²), drawn by
`layout/logstage.tcl` with the kit's Magic device generators. Every device
sits in its own guard ring. The four transdiode halves are placed in a 2×2
common centroid (MX1 and MY1 over MY2 and MX2), each in its own n-well tied
to its own source, and the OTA input pair is split into four crossed
halves. The four 5 pF load plates form one row above the devices. The long
bias and folding devices (up to 150 um) set the width.

`signoff run signoff/logstage.toml` passes the kit's DRC deck, LVS, the
extraction and its own row, the −3 dB bandwidth of the log stage alone at
Iy = Ix = 20 nA (3.41, 3.36 and 3.35 kHz at tt, slow and fast, at least
2 kHz). That bench feeds ibias and vcm as the bias block delivers them and
loads each output with 2 pF for the gain stage's input, an estimate from
the gain amplifier's input devices. `make layout-rules` measures LU.b and
the space beside wide metal on the same GDS with the project's own script
and finds no violation.

![Layout of the log stage](layout.png)

## Parasitics

The log stage's wiring comes from its extraction (2,162 fF in all, pex of
`signoff/logstage.toml`). The other schematics carry estimated wire loads
on their inner nets as capacitors, and frontend adds the loads of the nets
between the blocks and the well junctions of MX and MY. The MOS junction
areas of the schematics come from the kit's model, which computes them from
w and ng.

## Curves

![Whole circuit at typical: test sequence, then Iy steps](function_tt.png)

![Transfer and ratio error after the tester fit at typical](transfer_tt.png)

Both plots are drawn by `doc/plots.py` from the typical-corner runs of
benches function and conformance.

## Runs outside CI

These runs are make targets outside CI, each made once with the log stage
extracted and the other blocks as schematics.

The three commands of `make conformance-mismatch` run the conformance bench
with 30 fixed-seed mismatch samples at each corner. They show how the
tester fit carries test-ratio and gain-stage mismatch to the ends of the
range. Every sample is within 1 %.

| Corner | mean (%) | sigma (%) | best (%) | worst (%) |
|---|---|---|---|---|
| tt | 0.345 | 0.134 | 0.112 | 0.611 |
| slow | 0.397 | 0.125 | 0.196 | 0.711 |
| fast | 0.453 | 0.197 | 0.185 | 0.885 |

`make crossings` runs the function bench at five crossings of the ranges.
The first three keep the passives of their corner (best-case with fast
devices, worst-case with slow ones). The last two set the devices of one
corner against the passives of the other, from corners that
`crossings/eldlogratio.toml` adds to the project's configuration. Every
crossing meets the 1 % limit of row function. The output range is the
lowest and the highest level of outp and outn from the end of the test
sequence to the end of the run.

| Crossing | ratio error after the fit (%) | settling after test mode (us) | output range (V) |
|---|---|---|---|
| fast devices, 70 C, 1.08 V | 0.21 | 304 | 0.222 to 0.748 |
| slow devices, 70 C, 1.08 V | 0.09 | 419 | 0.216 to 0.740 |
| slow devices, 0 C, 1.32 V | 0.32 | 305 | 0.383 to 0.797 |
| fast devices, worst-case passives, 70 C, 1.32 V | 0.15 | 410 | 0.335 to 0.866 |
| slow devices, best-case passives, 70 C, 1.08 V | 0.14 | 304 | 0.214 to 0.735 |

`make function-mismatch` runs the function bench with 30 fixed-seed
mismatch samples at the slow corner, and `doc/samples.py` collects each
sample's figures. It took 3.5 minutes on eight cores. No sample failed, and
every one is within 1 %. Over the samples the ratio error after the fit
has a mean of 0.40 % and a sigma of 0.14 %, the worst being 0.74 %
(sample 10), and the settling time after test mode runs from 290 us to
457 us.

| Run | ratio error after the fit (%) | settling after test mode (us) |
|---|---|---|
| slow, no mismatch | 0.366 | 315 |
| slow, sample 1 | 0.279 | 305 |
| slow, sample 2 | 0.661 | 335 |
| slow, sample 3 | 0.483 | 345 |
| slow, sample 4 | 0.214 | 335 |
| slow, sample 5 | 0.323 | 322 |
| slow, sample 6 | 0.509 | 321 |
| slow, sample 7 | 0.397 | 320 |
| slow, sample 8 | 0.245 | 340 |
| slow, sample 9 | 0.500 | 320 |
| slow, sample 10 | 0.744 | 328 |
| slow, sample 11 | 0.244 | 335 |
| slow, sample 12 | 0.272 | 457 |
| slow, sample 13 | 0.249 | 304 |
| slow, sample 14 | 0.397 | 320 |
| slow, sample 15 | 0.348 | 315 |
| slow, sample 16 | 0.291 | 290 |
| slow, sample 17 | 0.694 | 324 |
| slow, sample 18 | 0.664 | 335 |
| slow, sample 19 | 0.522 | 320 |
| slow, sample 20 | 0.448 | 304 |
| slow, sample 21 | 0.305 | 345 |
| slow, sample 22 | 0.270 | 335 |
| slow, sample 23 | 0.429 | 315 |
| slow, sample 24 | 0.459 | 320 |
| slow, sample 25 | 0.397 | 315 |
| slow, sample 26 | 0.344 | 335 |
| slow, sample 27 | 0.298 | 315 |
| slow, sample 28 | 0.358 | 310 |
| slow, sample 29 | 0.349 | 304 |

`make gain-startup` runs the gain stage alone from a supply ramp, which
shows the common-mode limit cycle that devices MB1 and MB2 prevent (see the
design failures).

## Not covered yet

The model of errors and noise, the wide-range bench and the planted fault
of the model are not built.
`signoff/pending` lists each with its reason.
