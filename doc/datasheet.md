# eldlogratio datasheet

eldlogratio turns two photodiode currents into a differential voltage
proportional to ln(Iy/Ix). The reference channel Ix is nominally 125 nA and
the signal channel Iy spans 20 nA to 400 nA. It is built from sg13_lv
devices of IHP SG13G2 and runs from 1.08 V to 1.32 V over 0 C to 70 C.

Figures in this sheet come from the schematic. No layout is drawn yet, so
no figure is from an extracted netlist. Each table names the run that made
it.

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

## Characteristics

All figures in this table come from one run of `signoff run
signoff/eldlogratio.toml` on the schematic. Corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V,
70 C, best-case passives). Ix is 125 nA unless stated.

| Quantity | tt | slow | fast | Bench |
|---|---|---|---|---|
| slope at outp − outn, from the tester fit (mV per neper) | 249.3 | 225.0 | 287.2 | function |
| offset at outp − outn, from the tester fit, no mismatch (mV) | −0.13 | −0.01 | −0.47 | function |
| ratio error after the fit, worst of Iy 20 nA to 400 nA (%) | 0.20 | 0.14 | 0.58 | function |
| the same from the DC transfer (%) | 0.21 | 0.15 | 0.60 | conformance |
| output settled within 0.1 % of ratio after test mode, Iy = 20 nA (us) | 488 | 511 | 398 | function |
| −3 dB bandwidth, Iy = Ix = 20 nA (kHz) | 3.98 | 3.88 | 3.92 | response |
| rms ratio noise, 10 Hz to 1 kHz, Iy = Ix = 20 nA, from .noise (%) | 0.070 | 0.075 | 0.066 | noise |
| phase margin, log loop, 20 / 100 / 400 nA (deg) | 72.9 / 86.2 / 89.0 | 74.5 / 86.6 / 89.1 | 71.2 / 86.0 / 89.2 | stability |
| phase margin, log-stage CMFB, 20 nA (deg) | 87.8 | 88.0 | 88.1 | stability |
| phase margin, gain loop, no signal / Iy 20 nA / Iy 400 nA (deg) | 66.0 / 66.2 / 66.1 | 69.7 / 69.8 / 69.7 | 61.8 / 62.4 / 62.1 | stability |
| phase margin, gain-stage CMFB, no signal / Iy 20 nA / Iy 400 nA (deg) | 70.7 / 70.7 / 70.7 | 75.2 / 75.2 / 75.2 | 64.0 / 64.0 / 64.0 | stability |
| output at Iy 20 nA / 400 nA, in the stability bench (V) | −0.457 / 0.290 | −0.413 / 0.262 | −0.528 / 0.332 | stability |
| leakage of the test path into an input at 70 C (nA) | 0.021 | 0.017 | 0.030 | leakage |
| supply power, test mode off (uW) | 13.4 | | | power |

The mismatch rows run 30 fixed-seed samples at typical.

| Quantity | sigma | Bench |
|---|---|---|
| offset at the log-stage output, Iy = Ix = 125 nA (mV) | 0.96 | offset |
| error of the test ratio 1/4 (%) | 0.21 | ratios |
| error of the test ratio 1 (%) | 0.16 | ratios |
| error of the test ratio 2 (%) | 0.14 | ratios |

The ratio error at fast is largest at Iy = 20 nA. A development run of the
log stage alone at fast and 70 C found about 0.3 nA of the 20 nA input not
passing through the transdiode's channel, most likely its drain junction to
the well, and that loss is the probable cause.

The noise figure is an estimate from .noise at the gain-stage output,
divided by the slope there, so it holds the gain stage's noise too. The
photocurrent's own shot noise is left out of it.

## Parasitics in the schematics

The schematics carry estimated wire loads on their inner nets as capacitors
named Cwire (transdiodes has no inner net), and frontend adds the loads of
the nets between the blocks. The MOS junction areas come from the kit's
model, which computes them from w and ng. Junction capacitance was seen in
the operating point of the transdiodes, the ratio units and the first cut of
the gain stage. It was not checked again on the gain-stage devices that were
resized last.

## Curves

![Whole circuit at typical: test sequence, then Iy steps](function_tt.png)

![Transfer and ratio error after the tester fit at typical](transfer_tt.png)

Both plots are drawn by `doc/plots.py` from the typical-corner runs of
benches function and conformance.

## Runs outside CI

These runs are make targets outside CI, on the schematic.

`make conformance-mismatch` runs the conformance bench with 30 fixed-seed
mismatch samples at typical. It shows how the tester fit carries test-ratio
and gain-stage mismatch to the ends of the range. The worst sample has a
ratio error of 0.72 % after the fit, the best 0.13 %, with a sigma of 0.16 %
over the samples. Every sample is within 1 %.

`make crossings` runs the function bench on the schematic at five
crossings of the ranges. The first three keep the passives of their corner
(best-case with fast devices, worst-case with slow ones). The last two set
the devices of one corner against the passives of the other, from corners
that `crossings/eldlogratio.toml` adds to the project's configuration,
outside CI. The figures below come from one run of `make crossings` on the
schematic, and every crossing meets the 1 % limit of row function. The
output range is the lowest and the highest level of outp and outn from the
end of the test sequence to the end of the run.

| Crossing | ratio error after the fit (%) | settling after test mode (us) | output range (V) |
|---|---|---|---|
| fast devices, 70 C, 1.08 V | 0.42 | 419 | 0.220 to 0.747 |
| slow devices, 70 C, 1.08 V | 0.46 | 559 | 0.213 to 0.742 |
| slow devices, 0 C, 1.32 V | 0.08 | 503 | 0.383 to 0.797 |
| fast devices, worst-case passives, 70 C, 1.32 V | 0.49 | 369 | 0.331 to 0.864 |
| slow devices, best-case passives, 70 C, 1.08 V | 0.46 | 487 | 0.212 to 0.737 |

`make function-mismatch` runs the function bench with 30 fixed-seed mismatch
samples at the slow corner (ss, 1.08 V, 0 C, worst-case passives), on the
schematic, and `doc/samples.py` collects each sample's figures. One run of
`signoff sim signoff/eldlogratio.toml function --corner slow --samples 30
-j 2` made the table below. It took 11 minutes on two cores for the 31 runs.
No sample failed, and every one is within the specification's 1 %. Over
the samples the ratio error after the fit has a mean of 0.34 % and a sigma of
0.18 %, the worst being 0.76 % (sample 6), and the settling time after test
mode runs from 426 us to 579 us.

| Run | ratio error after the fit (%) | settling after test mode (us) |
|---|---|---|
| slow, no mismatch | 0.135 | 511 |
| slow, sample 1 | 0.275 | 457 |
| slow, sample 2 | 0.272 | 498 |
| slow, sample 3 | 0.310 | 450 |
| slow, sample 4 | 0.284 | 487 |
| slow, sample 5 | 0.219 | 534 |
| slow, sample 6 | 0.759 | 554 |
| slow, sample 7 | 0.455 | 507 |
| slow, sample 8 | 0.580 | 504 |
| slow, sample 9 | 0.382 | 498 |
| slow, sample 10 | 0.512 | 534 |
| slow, sample 11 | 0.232 | 528 |
| slow, sample 12 | 0.695 | 534 |
| slow, sample 13 | 0.134 | 518 |
| slow, sample 14 | 0.243 | 426 |
| slow, sample 15 | 0.333 | 467 |
| slow, sample 16 | 0.322 | 457 |
| slow, sample 17 | 0.299 | 518 |
| slow, sample 18 | 0.664 | 548 |
| slow, sample 19 | 0.196 | 503 |
| slow, sample 20 | 0.295 | 457 |
| slow, sample 21 | 0.323 | 503 |
| slow, sample 22 | 0.167 | 534 |
| slow, sample 23 | 0.473 | 518 |
| slow, sample 24 | 0.201 | 498 |
| slow, sample 25 | 0.389 | 503 |
| slow, sample 26 | 0.087 | 503 |
| slow, sample 27 | 0.049 | 534 |
| slow, sample 28 | 0.357 | 507 |
| slow, sample 29 | 0.461 | 579 |
| slow, sample 30 | 0.111 | 503 |

## Not covered yet

The layout, the model of errors and noise, the sequencer's OpenROAD flow,
the wide-range bench and the planted faults of the layout and of the model
are not built. `signoff/pending` lists each with its reason.
