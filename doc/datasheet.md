# eldlogratio datasheet

eldlogratio is a dual-input log-ratio photocurrent front end for
photometry. It turns two photodiode currents into a differential voltage
proportional to ln(Iy/Ix), within 1 % in ratio from 20 nA to 400 nA against
a 125 nA reference after a three-point tester fit. It is built from sg13_lv
devices of IHP SG13G2 and runs from 1.08 V to 1.32 V over 0 C to 70 C. A
production test path with a SystemVerilog sequencer forces known ratios so
that a tester can fit offset and slope.

```
 VPD        VPD           quiet photodiode cathode bias
  |          |
 PDx        PDy            photodiodes, current and 10 pF each
  |pdx       |pdy
+-+----------+--------------------------+   test, enable_quarter, enable_unity,
|  testpath  input mux, PMOS ratio array|<-- enable_double, from the sequencer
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

bias: 1 uA in, plain mirrors out, vcm a buffered fraction of the reference diode
sequencer: clk, rst_n and test_en in, test, enables and ready out
```

## Operation

Each photodiode current flows into its input from a cathode at a positive
bias. A PMOS transdiode (MX, MY) takes that current from the input node to
VSS. Its source and its own n-well sit on the input node, its gate on an
output of the log OTA. The OTA holds inx and iny at one level and its CMFB
sets the output common mode to vcm, so

    V(logp) − V(logn) = n·V_T·ln(Iy/Ix)

and the transdiodes' specific current cancels. The gain stage multiplies
this by the divider ratio of eight, less a little for its finite loop gain,
and drives the ADC around vcm. The tester's fit removes the offset and the
slope, so neither n nor the gain needs to be exact.

vcm is referenced to VSS and does not follow VDD. The 1 uA reference runs a
long NMOS diode (0.5 um by 40 um) near the current at which slow cold and
fast hot devices give nearly one gate voltage (0.85 V to 0.87 V). An rhigh
divider takes 16/28 of that voltage, so that the resistors' sheet spread
cancels, and a PMOS-input follower drives vcm from the divider tap. vcm is
0.484 V at typical and stays inside the window that the log stage's input
pair leaves, at most 0.51 V at slow and at least 0.47 V at fast. A vcm
that followed VDD would move the input nodes with the supply, and the
photodiode capacitance would turn that into an error whenever Ix differs
from Iy.

The photodiode cathodes must sit on a quiet bias of their own. Their 10 pF
couples any ripple between cathode and VSS straight into the inputs, where
it cannot be told from photocurrent. With the cathodes on VDD, 10 mV of
ripple at 1 kHz gives CATHODE1K % in ratio (CATHODETT V/V from VDD to
outp − outn at typical), against QUIET1K % with the cathodes on a quiet
supply (bench ripple, see Supply rejection below).

Each transdiode is 100 um by 1 um, in two halves. That W/L keeps the
curvature of moderate inversion at 400 nA inside the ratio budget, and the
width holds the drain junction's loss at fast and 70 C near 0.1 nA.

In test mode the input mux disconnects each photodiode into a dump PMOS
with its gate on vcm, of the transdiode's size, so that the photodiode node
stays near the input level. A PMOS mirror array takes 125 nA from the bias
block into a diode of four units and drives four units into inx and one,
four or eight units into iny.

## Pins

### frontend

| Pin | Direction | Function |
|---|---|---|
| pdx, pdy | in | photodiode anodes, Ix and Iy flow in |
| logp, logn | out | log-stage outputs, gates only |
| outp, outn | out | to the ADC, 2 pF each side |
| iref | in | 1 uA reference current into the bias block |
| test | in | 1 selects test mode |
| enable_quarter, enable_unity, enable_double | in | ratio select, one-hot while test is 1 |
| vdd, vss | supply | 1.08 V to 1.32 V |

The four logic inputs drive the switches through kit standard cells
(sg13g2_buf_1 and sg13g2_inv_1) inside frontend.

### sequencer

| Pin | Direction | Function |
|---|---|---|
| clk | in | 32.768 kHz at most |
| rst_n | in | asynchronous reset, active low |
| test_en | in | a rising edge starts one test run |
| test, enable_quarter, enable_unity, enable_double | out | to frontend |
| ready | out | high in idle, low from the start of a run until the inputs have recovered |

## Operating conditions

| Quantity | Least | Nominal | Greatest | Unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| reference photocurrent Ix | | 125 | | nA |
| signal photocurrent Iy, specified range | 20 | | 400 | nA |
| photodiode capacitance, each input | | 10 | | pF |
| reference current iref | | 1 | | uA |
| ADC load, each output | | 2 | | pF |
| sequencer clock clk | | 32.768 | 32.768 | kHz |

## Electrical characteristics

Least and greatest are taken over the three corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V,
70 C, best-case passives). Typical is the tt corner. Ix is 125 nA unless
stated. Every figure comes from one run of `signoff run
signoff/eldlogratio.toml`, named by its bench. The source column says what
the figure was simulated on:

- extracted: the log stage from its drawn layout, extracted with capacitance only, and the other blocks from their schematics.
- leaves: the log stage from its schematic leaves (logota, logcmfb, transdiodes), because the bench breaks a loop or probes a device inside it.
- model: the model of errors and noise, from block runs made by bench model at the same corner.

| Quantity | Conditions | Least | Typical | Greatest | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| slope at outp − outn, from the tester fit | | 225.2 | 249.4 | 287.5 | mV/neper | extracted | function |
| offset at outp − outn, from the tester fit | no mismatch | −0.08 | 0.10 | 0.21 | mV | extracted | function |
| ratio error after the fit, whole circuit with sequencer | Iy 20 to 400 nA | 0.27 | 0.27 | 0.37 | % | extracted | function |
| ratio error after the fit, DC transfer | Iy 20 to 400 nA | 0.29 | 0.29 | 0.39 | % | extracted | conformance |
| ratio error after the fit, model | Iy 20 to 400 nA | 0.22 | 0.28 | 0.39 | % | model | model |
| model against transistors, log-stage output | Iy 20 to 400 nA | 0.059 | 0.060 | 0.067 | mV | model, extracted | model |
| ratio error over 0 C to 70 C after a 27 C correction | PTAT slope scaling | 1.38 | 1.56 | 1.56 | % | model | model |
| ratio error after the fit, 2 nA to 2 uA (stretch, unmet) | log-stage output | | 5.11 | | % | extracted | wide |
| settling after test mode, within 0.1 % of ratio | Iy = 20 nA | 288 | 301 | 315 | us | extracted | function |
| lowest level of outp and outn after test mode | Iy 20 to 400 nA | 0.277 | 0.307 | 0.329 | V | extracted | function |
| highest level of outp and outn after test mode | Iy 20 to 400 nA | 0.689 | 0.765 | 0.857 | V | extracted | function |
| −3 dB bandwidth | Iy = Ix = 20 nA | 3.88 | 3.99 | 3.99 | kHz | extracted | response |
| rms ratio noise, 10 Hz to 1 kHz, from .noise (an estimate) | Iy = Ix = 20 nA | 0.068 | 0.073 | 0.078 | % | extracted | noise |
| rms ratio noise, 10 Hz to 1 kHz, model | Iy = Ix = 20 nA | 0.068 | 0.073 | 0.078 | % | model | model |
| rms ratio noise of the photocurrents' own shot noise | Iy = Ix = 20 nA | 0.0177 | 0.0177 | 0.0177 | % | model | model |
| phase margin, log loop | Iy = Ix, 20 to 400 nA | 71.6 | 73.3 | 89.1 | deg | leaves | stability |
| phase margin, log-stage CMFB | Iy = Ix, 20 to 400 nA | 88.1 | 88.1 | 88.4 | deg | leaves | stability |
| phase margin, gain loop | no signal, Iy 20 nA and 400 nA | 61.9 | 66.0 | 69.7 | deg | leaves | stability |
| phase margin, gain-stage CMFB | no signal, Iy 20 nA and 400 nA | 64.0 | 70.7 | 75.2 | deg | leaves | stability |
| current lost from an input | Iy = Ix = 20 nA | 0.014 | 0.029 | 0.128 | nA | leaves | lost |
| leakage of the test path into an input | test mode off, 70 C | 0.015 | 0.016 | 0.016 | nA | extracted | leakage |
| supply power | 1.2 V, test mode off | | 13.4 | | uW | extracted | power |

The typical phase margin is the worst over the currents at tt. The lowest
and highest output levels are read from the end of the test sequence to the
end of the run.

The mismatch rows run 30 fixed-seed samples at typical in the same run.

| Quantity | sigma | Unit | Source | Bench |
|---|---|---|---|---|
| offset at the log-stage output, Iy = Ix = 125 nA | 1.22 | mV | extracted | offset |
| error of the test ratio 1/4 | 0.22 | % | extracted | ratios |
| error of the test ratio 1 | 0.15 | % | extracted | ratios |
| error of the test ratio 2 | 0.12 | % | extracted | ratios |

Row conformance_mismatch holds every one of 30 fixed-seed samples of the
conformance bench at typical within 1 %. The worst is 0.61 %.

The noise bench integrates the .noise density at the gain-stage output and
divides it by the slope there, so it holds the gain stage's noise too.
ngspice's devices are silent in transient, so this is an estimate. The
photocurrent's own shot noise is left out of both noise figures and given
apart.

## Test mode and sequencer timing

A rising edge of test_en, seen in idle after test_en has been low, starts
one run. test_en is synchronised by two flip-flops, so the run begins two
to three clock cycles after the edge. The run steps through four states of
32 clock cycles each (0.98 ms at 32.768 kHz):

| State | test | Enabled ratio Iy/Ix | ready | Length (cycles) |
|---|---|---|---|---|
| quarter | 1 | 1/4 | 0 | 32 |
| unity | 1 | 1 | 0 | 32 |
| double | 1 | 2 | 0 | 32 |
| recover | 0 | none, photodiodes reconnected | 0 | 32 |
| idle | 0 | none | 1 | |

The tester reads the settled output at the end of each of the three test
states. In bench function, test_en rises at 0.40 ms and ready returns high
at 4.37 ms at every corner. Changes of test_en during a run are ignored, a
level held high after a run starts no second one, and a test_en already
high when reset is released starts nothing until it has gone low.

The highest operating clock is 32.768 kHz. The holds are a count of clock
cycles, and the log loop needs the whole 0.98 ms to settle at the test
currents, so a faster clock shortens the holds below what the analog path
needs. The 1 MHz timing constraint of the flow is margin for the logic
only.

## Tester fit and temperature correction

In each test state the tester reads the output V_q, V_u and V_d at
Iy/Ix = 1/4, 1 and 2, and fits a line by least squares:

    V = V_off + S·ln(Iy/Ix)

In normal operation it reports

    Iy/Ix = exp((V − V_off)/S)

The fit is made at one temperature T_fit. Its slope is n·V_T times the gain
of the gain stage, and V_T = k·T/q is proportional to absolute temperature,
so a reading at another temperature T uses the slope scaled PTAT:

    S(T) = S(T_fit)·(T + 273.15)/(T_fit + 273.15)
    Iy/Ix = exp((V − V_off)/S(T))

The offset is kept as fitted. The model's stretch figure applies exactly
this correction from a fit at 27 C to the front end at 0 C and 70 C.

## Model of errors and noise

`eldlogratio/model.py` holds the model, and bench model
(`eldlogratio/modelbench.py`) makes its block runs through the corner's
header and netlist and compares it with the transistors. The log stage is

    V_log = (V_sg(Iy − L_y) − V_sg(Ix − L_x) + V_os)·A/(1 + A)
    V_sg(I) = V_0 + 2·n·V_T·ln(exp(sqrt(I/I_spec)) − 1)

V_sg is the EKV form, which tends to n·V_T·ln(I/I_spec) in weak inversion
and holds the moderate-inversion term above it. L_x and L_y are the currents
lost from each input, V_os the OTA's input offset and A its open-loop gain
in the front end. The gain stage gives V_out = G·V_log + V_g. The noise at
the log-stage output is

    S(f) = [2·S_d(f) + S_ota(f)·|1 + j·2πf·C_in/g_m|²]·|H(f)|² + S_g(f)

with S_d the transdiode's noise voltage, S_ota and S_g the input-referred
densities of the OTA and the gain stage, C_in the 10 pF photodiode, g_m the
transdiode's I/(dV_sg/d ln I) and H the log stage's response from
photocurrent. It is integrated from 10 Hz to 1 kHz and divided by the slope
at 20 nA. The photocurrents' shot noise, 2·q·I on each input, is added
apart.

Each parameter comes from a block run at the corner's process and supply.
None is fitted to the log transfer that the model is compared with.

| Parameter | Block run | Netlist |
|---|---|---|
| n, I_spec, V_0 | transdiode channel current against V_sg, source at the input level, fitted from 8 nA to 1 uA | transdiodes leaf |
| L_x, L_y, V_os, input level | bench lost's deck at Iy = Ix = 20 nA | leaves, with test path, bias and gain stage |
| A | OTA with CMFB, small-signal at 0.01 Hz, loaded by the transdiode gates and the gain stage | leaves |
| G, V_g | gain stage DC sweep of ±80 mV around vcm, line within ±60 mV | schematic |
| test currents | test path into the log stage in each test state | extracted |
| S_d | transdiode forced to 20 nA, .noise at its source | transdiodes leaf |
| S_ota | OTA run above, .noise referred to its input | leaves |
| S_g | gain stage run above, .noise referred to its input | schematic |
| H | bench response's deck at 20 nA | extracted |

The transdiode, lost-current, test-path and gain-stage runs are repeated at
0 C, 27 C and 70 C for the tracking figure. The transistors' transfer
compared with the model is the front end with the log stage extracted, read
at logp − logn for Iy from 20 nA to 400 nA.

| Parameter | tt | slow | fast |
|---|---|---|---|
| n | 1.220 | 1.206 | 1.244 |
| slope at the log stage, 125 nA (mV/neper) | 31.76 | 28.63 | 36.86 |
| L_x, L_y (nA) | 0.029, 0.028 | 0.014, 0.014 | 0.128, 0.103 |
| V_os (mV) | 0 | 0 | 0 |
| A, in the front end (dB) | 60.9 | 69.4 | 46.4 |
| G | 7.875 | 7.887 | 7.835 |
| V_g (mV) | −0.014 | −0.005 | 0.027 |
| agreement with the transistors (mV) | 0.060 | 0.059 | 0.067 |
| noise, .noise bench (%) | 0.0726 | 0.0776 | 0.0681 |
| noise, model (%) | 0.0728 | 0.0778 | 0.0685 |
| of it transdiodes, OTA, gain stage (%) | 0.033, 0.058, 0.030 | 0.034, 0.059, 0.037 | 0.031, 0.056, 0.023 |
| tracking, 0 C to 70 C after a 27 C fit (%) | 1.56 | 1.55 | 1.38 |

I_spec comes out far above the currents of use (0.4 mA to 9 mA), so the
moderate-inversion term is small over 20 nA to 400 nA. V_os is zero without
mismatch, because the circuit is symmetric. The components of the noise add
in power. The model takes the gain stage as a straight line, and its ratio
error after the fit at fast (0.22 %) is below the transistors' (0.39 %) by
more than the log stage's agreement of 0.067 mV explains, so the difference
lies after the log stage.

Row model_noise holds the model's noise to the specification's noise limit,
so that a slip which raises a density the model reads is caught (planted
fault gain_pair_area, the gain stage's signal pair at a tenth of its area,
reads 0.0817 % at slow). It is caught at slow only, 2 % over the limit.

## Sequencer implementation

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD
flow (platform ihp-sg13g2) from `flow/config.mk`, with `flow/constraint.sdc`
as its constraints. The clock is constrained to 1 MHz with a derate of 5 %,
early and late, on cells and nets. rst_n and test_en are asynchronous to
clk, so their paths are checked for setup and recovery against an input
delay of 200 ns, but not for hold or removal. The outputs have an output
delay of 200 ns and a load of 10 fF. The flow repairs and times the slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners together, with a
hold margin of 0.1 ns. Bench flow gave these figures in the same run:

| Quantity | Value |
|---|---|
| cells after synthesis | 71 |
| standard cells after routing, fill cells aside | 87 |
| die (um) | 141.12 by 147.42 |
| core, inside the power ring (um) | 100.8 by 102.06 |
| violations left after detailed routing | 0 |
| worst setup slack, slow and fast (ns) | 798.86, 799.45 |
| worst hold slack, slow and fast (ns) | 0.42, 0.14 |

The die is much larger than the cells need, because the kit's power ring
wants a core of at least 100 um with about 20 um around it. The flow's own
LVS target is not used, because it fails as installed.

## Current lost from the inputs

Bench lost reads, at each input, the photocurrent less the channel current
of the two transdiode halves, and splits the difference by mechanism. The
figures below are input x at typical (27 C) and at fast (70 C), the worse
input there, from the same run, on the schematic leaves of the log stage
with the well junctions of the drawn islands.

| Mechanism | tt (nA) | fast (nA) |
|---|---|---|
| drain junction of MX, at the gate edge | 0.001 | 0.106 |
| gate tunnelling from the source and the well | 0.006 | 0.009 |
| well junction to the substrate (kit diode, 14.6 um by 7.46 um per half) | 0.006 | 0.006 |
| OTA input gate | 0.000 | 0.003 |
| test path, net | 0.017 | 0.009 |
| total, photocurrent less channel current | 0.029 | 0.128 |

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

![Transfer, model agreement and ratio error after the tester fit at the three corners](transfer.png)

The upper panel is the output of the conformance bench against Iy, the
middle one the model less the transistors at the log-stage output (bench
model), and the lower one the ratio error after the tester fit, from the
transistors (solid) and from the model (dashed).

![Noise densities at 20 nA, typical corner](noise.png)

The noise densities are given as ratio error per root hertz. The model's
components come from its block runs, and the bench curve is the .noise
density at the gain-stage output divided by the slope there. The band of
the noise row is shaded.

![Loop gains at 20 nA, typical corner](loops.png)

The loop gains are measured by Tian's method on the schematic leaves of the
log stage (bench stability), at Iy = Ix = 20 nA, the lowest current of the
range and the worst case of the log loop.

![Whole circuit at typical: test sequence, then Iy steps](function_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the runs of one
`signoff run signoff/eldlogratio.toml`.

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

## Not run or not met

- Stretch row conformance_wide is unmet: 5.1 % at 2 uA and −2.1 % at 2 nA
  at typical. Four transdiode sizes were run, and the best reads 2.72 % on
  the schematic. The trade is recorded in the design failures, and the row
  stands in `signoff/pending`.
- The model's noise row catches the planted gain-pair fault at slow only,
  2 % over the limit.
- The stability, lost-current and noise-density runs use the log stage's
  schematic leaves, because the extraction is flat and has no place to break
  a loop or probe a device.
- The sequencer's flow is timed at its own Liberty corners (slow at 1.08 V
  and 125 C, fast at 1.32 V and −40 C), not at the analog corners. The
  routed sequencer is not simulated at gate level, and the flow's own LVS is
  not run.
- No periodic noise analysis is run, and devices are silent in transient, so
  every noise figure is an estimate from .noise.
- While its inputs are held low at start-up, the gain stage's common-mode
  loop keeps 12 deg of margin at typical (`make gain-startup`) and 10 deg at
  slow (the same deck run by hand). No row covers that state.
