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
this by about 7.9 (a divider ratio of eight, less its finite loop gain) and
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

CHARACTERISTICS_TABLE

## Curves

![Whole circuit at typical: test sequence, then Iy steps](function_tt.png)

![Transfer and ratio error after the tester fit at typical](transfer_tt.png)

Both plots are drawn by `doc/plots.py` from the typical-corner runs of
benches function and conformance.

## Runs outside CI

RUNS_OUTSIDE

## Not covered yet

The layout, the model of errors and noise, the sequencer's OpenROAD flow,
the wide-range bench, the planted faults and the crossing runs are not
built or run. `signoff/pending` lists each with its reason.
