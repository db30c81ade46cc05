# eldlogratio datasheet

eldlogratio is a dual-input log-ratio photocurrent front end for
photometry. It turns two photodiode currents into a differential voltage
proportional to ln(Iy/Ix), within 1 % in ratio from 20 nA to 400 nA against
a 125 nA reference after a three-point tester fit. It is built from sg13_lv
devices of IHP SG13G2 and runs from 1.08 V to 1.32 V over 0 C to 70 C. A
production test path with a SystemVerilog sequencer forces known ratios so
that a tester can fit offset and slope.

```
 cathode    cathode        quiet photodiode bias of their own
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

bias: 1 uA in, plain mirrors out, vcm from a buffered bandgap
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

vcm is referenced to VSS and does not follow VDD. It comes from a
current-mode bandgap in the bias block, vcm = R3·(V_EB/R2 + V_T·ln 8/R1),
built of kit pnp diodes (one against eight) and rhigh units, so that it
rests on resistor ratios and one V_EB, and the sheet spread of rhigh drops
out. Its sources are cascoded against the supply, a start-up device acts
while the core current is under about 250 nA, and a PMOS-input follower
drives vcm from the bandgap's tap. vcm reads 0.477 V to 0.482 V at every
corner and at all eight crossings of process, supply and temperature, which
lies inside the window that the log stage's input pair and tail leave (at
most 0.498 V on slow dies at 70 C and at least 0.470 V on fast dies at
70 C, both without mismatch; vcm under mismatch is under Not run or not
met). A vcm that followed VDD would move the input nodes with the supply,
and the photodiode capacitance would turn that into an error whenever Ix
differs from Iy.

The photodiode cathodes must sit on a quiet bias of their own. Their 10 pF
couples any ripple between cathode and VSS straight into the inputs, where
it cannot be told from photocurrent. With the cathodes on VDD, 10 mV of
ripple at 1 kHz gives 2.58 % in ratio at Iy 20 nA and Ix 125 nA (0.637 V/V
from VDD to outp − outn at typical), against 0.033 % with the cathodes on a
quiet supply (bench ripple, log stage extracted, see Supply rejection
below). Before vcm was referenced to VSS the same figure was 0.489 V/V
(bench ripple at typical on the earlier design), because the input nodes
then moved with VDD and took part of the ripple off the photodiode
capacitance.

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
| iref | in | 1 uA reference current into the bias block's diode of eight 0.5 um by 40 um units; the pin sits at 0.38 V to 0.46 V, so a source on 1.08 V keeps at least 0.62 V of compliance |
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
| photodiode cathode bias, a quiet supply of its own, held at the corner's VDD level in the benches | 1.08 | 1.2 | 1.32 | V |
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
| slope at outp − outn, from the tester fit | | 225.2 | 249.6 | 288.0 | mV/neper | extracted | function |
| offset at outp − outn, from the tester fit | no mismatch | −0.00 | 0.13 | 0.22 | mV | extracted | function |
| ratio error after the fit, whole circuit with sequencer | Iy 20 to 400 nA | 0.21 | 0.29 | 0.37 | % | extracted | function |
| ratio error after the fit, DC transfer | Iy 20 to 400 nA | 0.21 | 0.29 | 0.37 | % | extracted | conformance |
| ratio error after the fit, model | Iy 20 to 400 nA | 0.08 | 0.29 | 0.40 | % | model | model |
| model against transistors, log-stage output | Iy 20 to 400 nA | 0.057 | 0.062 | 0.062 | mV | model, extracted | model |
| ratio error over 0 C to 70 C after a 27 C correction | PTAT slope scaling | 1.22 | 1.53 | 1.56 | % | model | model |
| ratio error after the fit, 2 nA to 2 uA (stretch, unmet) | log-stage output | | 5.17 | | % | extracted | wide |
| settling after test mode, within 0.1 % of ratio | Iy = 20 nA | 320 | 336 | 351 | us | extracted | function |
| lowest level of outp and outn after test mode | Iy 20 to 400 nA | 0.218 | 0.248 | 0.270 | V | extracted | function |
| highest level of outp and outn after test mode | Iy 20 to 400 nA | 0.682 | 0.706 | 0.746 | V | extracted | function |
| −3 dB bandwidth at logp − logn | Iy = Ix = 20 nA | 3.70 | 3.80 | 3.80 | kHz | extracted | response |
| −3 dB bandwidth at outp − outn | Iy = Ix = 20 nA | 3.70 | 3.80 | 3.80 | kHz | extracted | response |
| rms ratio noise, 10 Hz to 1 kHz, from .noise (an estimate) | Iy = Ix = 20 nA | 0.066 | 0.070 | 0.075 | % | extracted | noise |
| rms ratio noise, 10 Hz to 1 kHz, model | Iy = Ix = 20 nA | 0.066 | 0.070 | 0.075 | % | model | model |
| rms ratio noise of the photocurrents' own shot noise | Iy = Ix = 20 nA | 0.0176 | 0.0177 | 0.0177 | % | model | model |
| ratio error amplitude for 10 mV on VDD, 1 kHz and 10 kHz | Iy 20 nA, quiet cathodes | 0.027 | 0.033 | 0.033 | % | extracted | ripple |
| vcm | | 0.478 | 0.480 | 0.481 | V | leaves | stability |
| iref pin | | 0.381 | 0.421 | 0.460 | V | leaves | stability |
| room of outp and outn to either rail | Iy 400 nA against Ix 20 nA, and the reverse | 60.8 | 109 | 139 | mV | extracted | room |
| phase margin, log loop | Iy = Ix, 20 to 400 nA | 72.3 | 73.5 | 89.1 | deg | leaves | stability |
| phase margin, log-stage CMFB | Iy = Ix, 20 to 400 nA | 87.3 | 87.3 | 87.6 | deg | leaves | stability |
| phase margin, gain loop | no signal, Iy 20 nA and 400 nA | 61.0 | 65.6 | 69.7 | deg | leaves | stability |
| phase margin, gain-stage CMFB | no signal, Iy 20 nA and 400 nA | 62.9 | 70.3 | 75.2 | deg | leaves | stability |
| phase margin, vcm follower | with its loads | 76.7 | 78.4 | 80.4 | deg | leaves | stability |
| phase margin, bandgap loop of vcm | | 75.0 | 75.8 | 77.2 | deg | leaves | stability |
| current lost from an input | Iy = Ix = 20 nA | 0.014 | 0.022 | 0.070 | nA | leaves | lost |
| leakage of the test path into an input | test mode off, 70 C | 0.015 | 0.024 | 0.052 | nA | extracted | leakage |
| supply power | 1.2 V, test mode off | | 16.6 | | uW | extracted | power |

The typical phase margin is the worst over the currents at tt. The lowest
and highest output levels are read from the end of the test sequence to the
end of the run.

The mismatch rows run 30 fixed-seed samples at typical in the same run.

| Quantity | sigma | Unit | Source | Bench |
|---|---|---|---|---|
| offset at the log-stage output, Iy = Ix = 125 nA | 1.72 | mV | extracted | offset |
| error of the test ratio 1/4 | 0.27 | % | extracted | ratios |
| error of the test ratio 1 | 0.17 | % | extracted | ratios |
| error of the test ratio 2 | 0.15 | % | extracted | ratios |

Row conformance_mismatch holds every one of 30 fixed-seed samples of the
conformance bench at typical within 1 %. The worst is 0.61 % (sample 12).

The noise bench integrates the .noise density at the gain-stage output and
divides it by the slope there, so it holds the gain stage's noise too.
ngspice's devices are silent in transient, so this is an estimate. The
photocurrent's own shot noise is left out of both noise figures and given
apart.

## Supply rejection

VDD ripple reaches the output through three paths, and bench ripple
measures their sum as a small-signal transfer from VDD to outp − outn at
Iy 20 nA and Ix 125 nA, scaled to 10 mV and turned into a ratio error with
the slope at the output. vcm follows VDD with less than 1e-3 V/V at 1 kHz and
2.6e-3 V/V at 10 kHz, so the input nodes stay still to first order. What is left is the input nodes'
residual common-mode ripple through the photodiode capacitance, and the
gain stage's own supply error at that asymmetric operating point, which
partly cancel. Row supply_ripple holds the larger of the 1 kHz and 10 kHz
figures to 0.1 %, with a design target of 0.05 %. The figures below come
from the same run, log stage extracted.

| Quantity | tt | slow | fast | Unit |
|---|---|---|---|---|
| VDD to outp − outn, 1 kHz | 0.0081 | 0.0063 | 0.0082 | V/V |
| VDD to outp − outn, 10 kHz | 0.0045 | 0.0029 | 0.0055 | V/V |
| ratio error for 10 mV, 1 kHz | 0.033 | 0.027 | 0.028 | % |
| ratio error for 10 mV, 10 kHz | 0.018 | 0.013 | 0.019 | % |
| VDD to vcm, 10 kHz | 2.3e-3 | 2.6e-3 | 2.0e-3 | V/V |
| VDD to inx, 10 kHz | 2.6e-3 | 2.7e-3 | 2.6e-3 | V/V |
| cathodes on VDD: VDD to outp − outn, 1 kHz | 0.635 | 0.572 | 0.733 | V/V |
| cathodes on VDD: ratio error for 10 mV, 1 kHz | 2.58 | 2.58 | 2.57 | % |

Over 30 fixed-seed mismatch samples at typical (`make supply-mismatch`) the
ripple figure runs from 0.028 % to 0.039 %. Above about 30 kHz the error rises with
frequency and passes 0.1 % between 50 kHz and 100 kHz.

![Ratio error for 10 mV on VDD against frequency, quiet cathodes and cathodes on VDD](supply.png)

## Levels and headroom

vcm is referenced to VSS, so the input level inx = vcm + V_SG moves with
the transdiodes' V_SG over process and temperature, while the ceiling of
the log OTA's input pair follows VDD through its folding sources. The pair
has least room on slow dies at 1.08 V and 70 C, and the folding sources
and the tail on fast dies at 1.08 V and 0 C. One pcasc moves margin
between the pair and the sources, and it is set so that those two cases
keep about equal margins. The gain stage's output common mode is still
vcm, and its sense pair has least room on slow dies when hot. The levels
and margins below hold without mismatch (see Not run or not met for vcm
under mismatch).

Bench stability prints the levels and the smallest V_DS − V_DSsat of each
device group at its operating point (Iy = Ix = 20 nA, 100 nA and 400 nA,
the least of the three), on the schematic leaves of the log stage. The
typical, slow and fast rows come from the run of `signoff run`, the
crossings from `make crossings`. Rows margin_slow_hot and margin_fast_cold
hold the least of all these groups at ss, 1.08 V, 70 C and at ff, 1.08 V,
0 C to at least 0 mV, with a design target of 30 mV.

| Case | vcm (V) | iref pin (V) | output common mode (V) | input pair (mV) | tail (mV) | folding sources (mV) | sinks (mV) | gain sense pair (mV) | its tails (mV) | gain output sinks (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.480 | 0.421 | 0.476 | 199 | 101 | 39 | 70 | 183 | 175 | 327 |
| ss, 1.08 V, 0 C (slow) | 0.478 | 0.460 | 0.476 | 105 | 102 | 34 | 69 | 48 | 133 | 339 |
| ff, 1.32 V, 70 C (fast) | 0.481 | 0.381 | 0.481 | 284 | 102 | 45 | 75 | 316 | 226 | 313 |
| ss, 1.08 V, 70 C | 0.477 | 0.460 | 0.470 | 22 | 126 | 51 | 97 | 7.4 | 151 | 300 |
| ss, 1.32 V, 0 C | 0.478 | 0.460 | 0.475 | 336 | 103 | 36 | 69 | 279 | 136 | 338 |
| ss, 1.32 V, 70 C | 0.477 | 0.460 | 0.469 | 251 | 130 | 53 | 97 | 238 | 155 | 299 |
| ff, 1.08 V, 0 C | 0.482 | 0.383 | 0.482 | 134 | 72 | 25 | 45 | 126 | 199 | 347 |
| ff, 1.08 V, 70 C | 0.481 | 0.381 | 0.481 | 53 | 101 | 44 | 75 | 83 | 222 | 313 |
| ff, 1.32 V, 0 C | 0.482 | 0.383 | 0.482 | 367 | 73 | 27 | 45 | 359 | 202 | 346 |

The iref pin sits at 0.38 V to 0.46 V in every case, so a source of the
reference current on a 1.08 V supply keeps at least 0.62 V of compliance.
Each output branch of the log OTA carries 6.2 nA at slow.

The room of outp and outn to either rail at the ends of the input range
(Iy 400 nA against Ix 20 nA, and the reverse, bench room, log stage
extracted) is 109 mV at typical, 139 mV at slow and 61 mV at fast, and
down to 51 mV on slow dies at 1.32 V and 70 C. Row output_room asks for
100 mV at every corner and is not met, because the output common mode does
not rise with the supply.

## Sampling by the ADC

Bench sampling (`make sampling`) holds the front end settled, then switches
a 2 pF capacitor that was reset to VSS onto each output through a kit
transmission gate, as a sampling ADC does at the end of a pulse. It prints
the largest step of outp − outn and the time until outp − outn is back
within 0.1 % in ratio of its settled value. The log stage is extracted.

| Iy (Ix 125 nA) | Quantity | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| 20 nA | largest step of outp − outn | 286 | 244 | 341 | mV |
| 20 nA | back within 0.1 % in ratio | 7.6 | 6.6 | 6.7 | us |
| 400 nA | largest step of outp − outn | 184 | 157 | 219 | mV |
| 400 nA | back within 0.1 % in ratio | 6.9 | 6.4 | 6.3 | us |

The ADC's sample is therefore good about 8 us after its capacitor is
switched on, at every corner.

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
states. A run must start only once the front end has come up, at least
1.2 ms after the supply has reached its level, because the log OTA slews
its 10 pF loads from a few nanoamperes and reaches its output common mode
about 1 ms after the ramp. A run started during that time reads the
quarter state on a moving output. In bench function the supply ramps over
0.1 ms, test_en rises at 1.40 ms and ready returns high at 5.38 ms at every
corner. Changes of test_en during a run are ignored, a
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
| L_x, L_y (nA) | 0.023, 0.021 | 0.014, 0.014 | 0.071, 0.044 |
| V_os (mV) | 0 | 0 | 0 |
| A, in the front end (dB) | 62.0 | 71.8 | 46.3 |
| G | 7.882 | 7.886 | 7.852 |
| V_g (mV) | 0.019 | −0.013 | 0.095 |
| agreement with the transistors (mV) | 0.062 | 0.059 | 0.057 |
| noise, .noise bench (%) | 0.0697 | 0.0750 | 0.0662 |
| noise, model (%) | 0.0698 | 0.0751 | 0.0663 |
| of it transdiodes, OTA, gain stage (%) | 0.033, 0.054, 0.030 | 0.034, 0.055, 0.038 | 0.031, 0.054, 0.023 |
| tracking, 0 C to 70 C after a 27 C fit (%) | 1.46 | 1.35 | 1.14 |

The model also splits the noise power in the band by device group. The
OTA's block run asks ngspice for each device's share of its output noise,
and the model gives each group that share of the OTA's density (bench
model, figures share_*_pct, in percent of the band's noise power):

| Group | tt | slow | fast |
|---|---|---|---|
| transdiodes | 22.2 | 21.0 | 22.4 |
| OTA input pair | 22.2 | 21.1 | 23.4 |
| OTA folding sources | 27.2 | 24.2 | 31.7 |
| OTA output sinks | 9.6 | 8.4 | 9.9 |
| OTA cascodes | 0.2 | 0.3 | 0.2 |
| gain stage | 18.5 | 25.0 | 11.8 |
| CMFB, bias and loads | 0.1 | 0.0 | 0.5 |

I_spec comes out far above the currents of use (0.4 mA to 9 mA), so the
moderate-inversion term is small over 20 nA to 400 nA. V_os is zero without
mismatch, because the circuit is symmetric. The components of the noise add
in power. The model takes the gain stage as a straight line, and its ratio
error after the fit at fast (0.22 %) is below the transistors' (0.39 %) by
more than the log stage's agreement of 0.067 mV explains, so the difference
lies after the log stage.

Row model_noise holds the model's noise to the specification's noise limit,
so that a slip which raises a density the model reads is caught. The
planted fault ota_pair_length, the log OTA's input pair at a tenth of its
length, reads 0.0833 % at slow and is caught there alone. The older fault
gain_pair_area, the gain stage's signal pair at a tenth of its area, reads
0.0791 % at slow since the OTA's noise was lowered, and stands as a listed
miss in `signoff/pending`.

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
| drain junction of MX, at the gate edge | 0.001 | 0.089 |
| gate tunnelling from the source and the well | 0.006 | 0.009 |
| well junction to the substrate (kit diode, 14.6 um by 7.46 um per half) | 0.005 | 0.005 |
| OTA input gate | 0.000 | 0.007 |
| test path, net | 0.011 | −0.024 |
| total, photocurrent less channel current | 0.023 | 0.071 |

The drain junction's loss at fast fell from 0.106 nA to 0.089 nA once vcm
stopped following VDD, because the input level at fast and 20 nA is now
0.52 V (bench lost), lower than with vcm at 0.45·VDD.

The kit has no plain n-well diode, so the outer junction of its isolation
box stands in for the well junction. The test path's share is the
difference of ammeters at its input and its output, and can have either
sign.

## Layout

The log stage is one cell of 301.8 um by 208.5 um (62,886 um²), drawn by
`layout/logstage.tcl` with the kit's Magic device generators. Every device
sits in its own guard ring. The four transdiode halves are placed in a 2×2
common centroid (MX1 and MY1 over MY2 and MX2), each in its own n-well tied
to its own source, and the OTA input pair is split into four crossed
halves. The four 5 pF load plates form one row above the devices. The long
bias, folding and sink devices (130 um) set the width.

`signoff run signoff/logstage.toml` passes the kit's DRC deck, LVS, the
extraction and its own row, the −3 dB bandwidth of the log stage alone at
Iy = Ix = 20 nA (3.35, 3.32 and 3.25 kHz at tt, slow and fast, at least
2 kHz). That bench feeds ibias and vcm as the bias block delivers them and
loads each output with 2 pF for the gain stage's input, an estimate from
the gain amplifier's input devices. `make layout-rules` measures LU.b and
the space beside wide metal on the same GDS with the project's own script
and finds no violation.

![Layout of the log stage](layout.png)

## Parasitics

The log stage's wiring comes from its extraction (2,592 fF in all, pex of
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
range and the worst case of the log loop. The vcm follower's loop is broken
at its feedback input, which the bias cell brings out as port vcm_sense.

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

| Corner | sigma (%) | best (%) | worst (%) |
|---|---|---|---|
| tt | 0.132 | 0.117 | 0.681 |
| slow | 0.134 | 0.188 | 0.755 |
| fast | 0.130 | 0.086 | 0.638 |

`make crossings` runs the function bench, bench room and the stability
bench with its operating point at all eight crossings of ss and ff, 1.08 V
and 1.32 V, 0 C and 70 C (ss with worst-case passives, ff with best-case),
and at two crossings of passives against transistors, from corners that
`crossings/eldlogratio.toml` adds to the project's configuration. Every
crossing meets the 1 % limit of row function. The output range is the
lowest and the highest level of outp and outn from the end of the test
sequence to the end of the run. The levels and margins at the same runs
are in the table under Levels and headroom.

| Crossing | ratio error after the fit (%) | settling after test mode (us) | output range (V) | output room (mV) |
|---|---|---|---|---|
| ss, 1.08 V, 0 C | 0.37 | 351 | 0.270 to 0.682 | 139 |
| ss, 1.08 V, 70 C | 0.15 | 442 | 0.208 to 0.732 | 55 |
| ss, 1.32 V, 0 C | 0.37 | 338 | 0.268 to 0.683 | 137 |
| ss, 1.32 V, 70 C | 0.14 | 427 | 0.206 to 0.733 | 51 |
| ff, 1.08 V, 0 C | 0.35 | 267 | 0.275 to 0.690 | 144 |
| ff, 1.08 V, 70 C | 0.23 | 336 | 0.219 to 0.744 | 64 |
| ff, 1.32 V, 0 C | 0.35 | 254 | 0.275 to 0.691 | 143 |
| ff, 1.32 V, 70 C | 0.21 | 320 | 0.218 to 0.746 | 61 |
| ff, 1.32 V, 70 C, worst-case passives | 0.21 | 442 | 0.219 to 0.750 | 61 |
| ss, 1.08 V, 70 C, best-case passives | 0.14 | 320 | 0.211 to 0.732 | 60 |

The command names as failed every case whose bench misses a row there.
At every crossing at 70 C row output_room is missed (51 mV to 64 mV), as
at the fast corner, and no other row is missed. With best-case passives
on slow devices at 1.08 V and 70 C the log input pair keeps 17 mV and the
gain stage's sense pair 41 mV, and with worst-case passives on fast
devices at 1.32 V and 70 C every margin is 45 mV or more. Rows vcm_slow and vcm_fast are judged at each crossing
by `signoff sim` and hold at every one (0.477 V to 0.482 V).

The conformance bench's 30 fixed-seed samples at ff, 1.32 V, 0 C
(`make conformance-mismatch`, its fourth command) all converge, and every
sample is within 1 %: the worst reads 0.670 % (sample 12), with a sigma of
0.141 %, and the run without mismatch reads 0.354 %. Sample 18 had failed
its operating point there before the bandgap replaced the diode.

`make supply-mismatch` runs bench ripple with 30 fixed-seed mismatch
samples at typical (0.028 % to 0.039 %), and `make sampling` runs bench
sampling at the three corners (see Sampling by the ADC).

`make function-mismatch` runs the function bench with 30 fixed-seed
mismatch samples at the slow corner, and `doc/samples.py` collects each
sample's figures. No sample failed, and every one is within 1 %. Over the
samples the ratio error after the fit has a mean of 0.40 % and a sigma of
0.13 %, the worst being 0.73 % (sample 21), and the settling time after test
mode runs from 328 us to 396 us. The run without mismatch reads 0.37 %.

The same run before the bandgap and the later start of the test run read
0.96 % at its worst sample (mean 0.52 %). `make function-isolate
WORST_SAMPLES="8 2 18"` reran the
three worst samples of that run with the mismatch of one block taken out,
on copies that keep every other device's draw (`doc/block_mismatch.py`).
The log OTA's two output sinks carried most of the error (0.956 %, 0.897 %
and 0.854 % fell to 0.275 %, 0.470 % and 0.421 %), through the start-up
trajectory of the log stage while the first test state was read, as the
design failures describe. The isolation was not repeated on the samples
of the run above.

`make gain-startup` runs the gain stage alone from a supply ramp with its
inputs held at 0.15 V and then released, and reads the swing of the output
common mode and the margin of the common-mode loop in both states. The
limit cycle that devices MB1 and MB2 remove at that held level was run on
copies of the netlist (see the design failures). With the bandgap's vcm
the common-mode loop keeps 8.8 deg of margin with the inputs held at
0.15 V, at typical on the schematic. The bench holds no lower level; what
happens below it is under Not run or not met. The released margin was not
read again (70.2 deg with the earlier vcm).

## Not run or not met

- Stretch row conformance_wide is unmet: 5.17 % at 2 uA and −1.77 % at 2 nA
  at typical. Four transdiode sizes were run, and the best reads 2.72 % on
  the schematic. The trade is recorded in the design failures, and the row
  stands in `signoff/pending`.
- The noise row's design target of 0.07 % is met at typical (0.0697 %) and
  fast (0.0662 %) but not at slow (0.0750 %). The attempts are recorded in
  the design failures.
- The planted fault gain_pair_area is no longer caught (the model's noise
  reads 0.0791 % at slow under it) and stands as a listed miss in
  `signoff/pending`, so `signoff run signoff/eldlogratio.toml` ends in
  SIGNOFF OPEN. Fault ota_pair_length moves the same row and is caught at
  slow alone, 5 % over the limit.
- Row output_room is unmet at fast. The gain stage's outputs sit at vcm
  (0.48 V) at every supply, so with Iy 400 nA against Ix 20 nA the low
  output comes within 61 mV of VSS (bench room). The output common mode of
  about 0.45·VDD from a switched divider of the gain stage's own, with a
  sense pair that has room for it, is not built yet, and the row stands in
  `signoff/pending`.
- The design target of 30 mV for the margin rows is not met. On slow
  devices at 70 C and 1.08 V the least margin is the gain stage's sense
  pair at 7.4 mV and the log input pair at 21.5 mV, and on fast devices at
  0 C and 1.08 V the log OTA's folding sources keep 25.5 mV. The attempts
  are recorded in the design failures.
- The stability, lost-current and noise-density runs use the log stage's
  schematic leaves, because the extraction is flat and has no place to break
  a loop or probe a device. The levels and margins come from the same
  stability runs.
- The supply rejection is a small-signal transfer at one operating point
  (Iy 20 nA, Ix 125 nA), read at 1 kHz and 10 kHz. No transient with a sine
  on VDD is run.
- The sequencer's flow is timed at its own Liberty corners (slow at 1.08 V
  and 125 C, fast at 1.32 V and −40 C), not at the analog corners. The
  routed sequencer is not simulated at gate level, and the flow's own LVS is
  not run.
- No periodic noise analysis is run, and devices are silent in transient, so
  every noise figure is an estimate from .noise.
- With its inputs held at 0.15 V the gain stage's common-mode loop keeps
  8.8 deg of margin at typical (`make gain-startup`, schematic). At the lower
  levels that the log outputs reach early in a start-up the loop has almost
  no margin, so outp and outn ring in common mode after a fast supply ramp,
  and oscillate in common mode while a slow ramp is still below the
  operating range. No row covers that state yet (pm_gain_cmfb_held stands in
  `signoff/pending` with the sleep mode).
- The sleep mode is not built, and its rows stand in `signoff/pending`.
- vcm under mismatch is read only at typical: bench ratios prints vcm_v
  in each of its 30 fixed-seed samples, and it reads 0.460 V to 0.491 V
  with a sigma of 7.6 mV (`signoff sim signoff/eldlogratio.toml ratios
  --corner tt --samples 30`, log stage extracted, bias block on its
  schematic). The window statement under Operation and the margins
  under Levels and headroom hold without mismatch, and this sigma is as
  large as the least of those margins.
- VDD reaches vcm with 2.0e-3 to 2.6e-3 V/V at 10 kHz, against about 6e-4
  V/V with the earlier diode. Row supply_ripple does not move (0.018 % at
  10 kHz at typical), and the cause is not isolated.
- The bandgap's start-up from a supply ramp is shown by the function bench
  at the corners and crossings, and by scratch transients with a 1 us
  supply step (vcm within 1 % after 4.7 us to 12.5 us). No row holds it.
