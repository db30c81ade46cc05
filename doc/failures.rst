Design failures
===============

Each failure met while building the front end, with its cause and its fix.

Sequencer ran at twice its clock in d_cosim
-------------------------------------------

The holds lasted 16 clock cycles instead of 32 in the function bench,
although the sequencer alone in Icarus held for 32. The adc_bridge at the
sequencer's inputs had an unknown band between in_low and in_high, so every
clock edge passed through an unknown level, and 0 to X and X to 1 were both
rising edges for the logic. The bridge now has one threshold at VDD/2.

Start on a held test_en after reset
-----------------------------------

A test_en held high while reset was released started a run, because the
synchroniser came out of reset low and saw a rising edge that never
happened. The synchroniser now resets high, and the sequencer arms only
after it has seen test_en low in idle.

Test-state readings took one sample of the next state
-----------------------------------------------------

The tester's reading over the last fifth of a test state included the
first sample after the enable fell, which already belongs to the next
state. A synthetic record with exact levels showed a 0.3 mV offset error.
The window now ends before that sample.

Bias mirrors in weak inversion
------------------------------

Bias mirrors with 4 um lengths ran in weak inversion and their currents read
24 % high against the reference. The mirrors now use long, narrow devices
that stay in strong inversion.

vcm divider over its current budget at fast
-------------------------------------------

A divider of 90 um rhigh units drew 0.33 uA at the fast corner against the
0.3 uA budget. The units are now 110 um long, and the divider draws 0.27 uA
at fast.

Log-stage output common mode
----------------------------

The fixed imbalance of the folded currents left the log-stage output common
mode 3.8 mV below vcm at typical, because the CMFB pairs work from about
I/(2·n·V_T) of transconductance. A cascode on the OTA tail brought it to
1.3 mV. At fast it is still 6.6 mV low, which moves both log outputs
together and does not enter the ratio.

Gain-stage relaxation oscillation in the function bench
-------------------------------------------------------

The first function run was recorded with a gain-stage output that collapsed
towards zero and recovered every 35 us for the whole 9 ms. That record could
not be reproduced. The first cut of gainamp and gaindivider, taken from the
history and run again in the function bench of its time at the typical, slow
and fast corners, settled with no oscillation.

Bench ``gainstart`` (``make gain-startup``) starts the gain stage and its
bias block alone from a supply ramp. Their inputs are held at 0.15 V, one
level that the log outputs pass through while the log OTA slews its loads
(with the bandgap's vcm they start lower), and are released to
0.484 V ± 10 mV at 1 ms. The bench then measures the common-mode loop by
Tian's injection at both input states. Variants run on copies of the
netlist, so the product circuit is unchanged. Every figure in this section
comes from that bench at typical on the schematic, with the earlier diode
vcm, unless a corner or the bandgap's vcm is named.

The limit cycle that can be shown belongs to the resized gain stage, and it
lasts only while the log-pair inputs are low. With the log pair cut off, the
stage nodes receive only the feedback pair's current, so the CMFB must cut
the load current. MC1 must then run below the current of its tail MT5, and
RC (9.3 MOhm) between the split tails passes only tens of nanoamperes of the
difference, so MT5 leaves saturation. MC1 then works without the
degeneration that keeps the common-mode loop's crossover below the cmfb node
pole. The crossover moves from 30 kHz to beyond the frequency where the loop
phase reaches -180 degrees, where the loop gain is 1.88, and the common-mode
loop swings between the rails with a period of 8.5 us. With RC shorted the
stage oscillates with its inputs in range as well, which shows that the
degeneration alone holds that loop stable. The first cut keeps 70 degrees in
the held state.

MB1 and MB2 are the fix at that held level. They carry the log-pair tail
current into the stage nodes while the inputs are low, so MC1 runs at
0.91 uA instead of 0.68 uA, the V_DS of MT5 falls only to 104 mV and the
common-mode loop keeps 12 degrees of margin (8.8 degrees with the bandgap's
vcm). With the inputs held at 0.15 V no oscillation starts in the bench, but
that margin is small and agrees with the damped ringing described in the
next section. The bench holds no lower level, and the next section tells
what happens below it. At slow (1.08 V, 0 C), run by hand with the same deck
and that corner's models, the margin while the inputs are held is 10
degrees, and without MB1 and MB2 the period is 11 us. In the table below,
MT5 needs 149 mV to stay in saturation.

.. list-table::
   :header-rows: 1

   * - Gain stage
     - Inputs
     - Output common mode
     - Common-mode loop margin (crossover)
     - MT5 V_DS
     - MC1 current
   * - present schematic
     - held
     - steady at 0.22 V
     - 12 deg (137 kHz)
     - 104 mV
     - 0.91 uA
   * - present schematic
     - released
     - steady at vcm
     - 71 deg (30 kHz)
     - 377 mV
     - 1.06 uA
   * - MB1 and MB2 deleted
     - held
     - 0 V to 0.57 V every 8.5 us, outp equal to outn
     - none, loop gain 1.88 at -180 deg
     - 58 mV
     - 0.68 uA
   * - MB1 and MB2 deleted
     - released
     - steady at vcm
     - 71 deg (30 kHz)
     - 377 mV
     - 1.06 uA
   * - RC shorted
     - released
     - 0.80 V peak to peak every 4.7 us
     - none, loop gain 2.76 at -180 deg
     - 380 mV
     - 1.06 uA
   * - first cut
     - held
     - steady at 0.29 V
     - 70 deg (362 kHz)
     - 132 mV
     - 0.19 uA

The first figures of this bench took the current injection with the sign
opposite to the stability bench's and overstated every margin (22 degrees
held at typical, 76 degrees released). The bench now takes its loop gain
from the same code as the stability bench, and its released margin equals
row pm_gain_cmfb (70.7 degrees at typical, 75.2 at slow).

In the whole circuit the log stage brings its outputs up within about
0.5 ms, so the held state is short. The function bench with MB1 and MB2
deleted showed swings of the outputs only in the first 0.15 ms at typical
and one collapse at 0.47 ms at slow, and the ratio error after the fit did
not change (0.20 % at typical, 0.14 % at slow). The resized stage as first
committed rang with a period of 7.5 us from 0.1 ms to 0.3 ms in the function
bench at typical.

Gain-stage ringing at start-up
------------------------------

From a supply ramp the log OTA slews its 10 pF loads from a few nanoamperes,
so the gain-stage inputs stay low for a time. During that time the gain
stage, before MB1 and MB2, rang between the rails with a period near 10 us.
With the log pair cut off, the CMFB drove its sense pair towards cut-off,
the pair's tail left saturation, the degeneration between the split tails
was lost and the common-mode loop gain rose about 14 times at 30 kHz (bench
gainstart). Bypass devices MB1 and MB2 (gate on the tail bias, source on the
log-pair tails) now carry the log-pair tail current into the stage nodes
while the inputs are low. With the inputs held at 0.15 V the common-mode
loop then keeps the margin given in the previous section, although the
output common mode stays at 0.22 V until the inputs rise. With the earlier
diode vcm one swing with damped ringing remained at slow, and it had died
out about 140 us into the ramp. With the bandgap's vcm the log outputs start
below 0.15 V, where the loop has almost no margin: after a fast supply ramp
outp and outn ring in common mode, and while a slow ramp is still below the
operating range they oscillate in common mode. The function bench, which
starts its test run 1.4 ms after the supply ramp, meets its rows at every
corner and crossing. No row covers the held state yet; its row
pm_gain_cmfb_held stands in ``signoff/pending`` with the sleep mode. The
leakage of MB1 and MB2 in normal operation costs 0.005 % of linearity at
slow.

Noise of the gain stage
-----------------------

The noise row is taken at the gain-stage output and divided by the slope
there, so the gain stage's own noise counts. With PMOS first-stage loads of
16 um by 16 um the gain stage added 21 uV at its input, almost all flicker
of those loads, and the chain reached 0.091 % at typical and 0.111 % at slow
against 0.08 %. Longer loads put too much gate capacitance on the CMFB node
(28 degrees of common-mode margin). Degenerating the loads by 60 kOhm of
rhigh brought the gain stage to 14 uV and the chain to 0.077 % at typical,
but 0.085 % at slow. Larger degeneration left the CMFB sense pair without
headroom at slow, where the CMFB saturated or the start-up oscillated. The
first stage was then doubled (twice the current and width, half the
resistances, as two copies in parallel) and its loads degenerated by 45 kOhm.
The gain stage now adds 9.5 uV at typical and 10.6 uV at slow, and the chain
is at 0.075 % at slow, its worst corner. The gain stage draws about 9.5 uA.

Current lost from the input nodes
---------------------------------

The first transdiodes were 300 um by 1 um, and at fast and 70 C each input
lost 0.29 nA that never passed through its transdiode's channel (bench
``lost``, schematic leaves). Nearly all of it was junction current at the
gate edge of the drain, which scales with W, because the drain sits at VSS
and the well at the input level. Gate tunnelling from the source side is
small, since V_SG is near zero at fast, and the OTA's input gates, the
well's junction to the substrate and the test path's off devices add about
20 pA together. The loss enters every ratio where Ix differs from Iy.

The geometry is a trade of the drain-edge loss (W), the curvature at
400 nA (W/L), and the flicker noise and matching (W·L). The attempts below
were each run with ``signoff sim`` on the schematic: conformance at the
worst of the three corners, noise at slow, offset as the sigma of 30
samples at typical, and the lost current at fast.

.. list-table::
   :header-rows: 1

   * - W by L of each transdiode
     - Lost at fast
     - Conformance
     - Noise at slow
     - Offset sigma
   * - 300 um by 1 um (first cut)
     - 0.288 nA
     - 0.60 %
     - 0.075 %
     - 0.96 mV
   * - 75 um by 0.25 um
     - 0.076 nA
     - 0.42 %
     - 0.088 %, missed
     - 1.20 mV
   * - 75 um by 1 um
     - 0.107 nA
     - 0.57 %
     - 0.078 %
     - 1.02 mV
   * - 75 um by 1.5 um
     - 0.115 nA
     - 1.03 %, missed
     - 0.077 %
     - 0.99 mV
   * - 100 um by 1 um (chosen)
     - 0.128 nA
     - 0.38 %
     - 0.077 %
     - 1.00 mV

A W/L of 300 at a quarter of the area leaves the flicker noise of the
transdiodes over the noise row at slow, and a W/L of 50 bends the transfer
at 400 nA past 1 %. The transdiodes are now 100 um by 1 um, in two halves
of 50 um, which loses 0.128 nA at fast against a target of 0.15 nA. The
row ``lost_current`` holds it at every corner. The dump devices of the test
path follow the same size, so that the photodiode node stays near the
input level in test mode.

Ratio-array droop read against the reference line
-------------------------------------------------

Once the ratios bench was loaded by the log stage, the first droop figure
compared Ix with the current read on an ammeter in the reference line and
gave 4.3 % at typical and 9.5 % at fast. Gate tunnelling of the ratio units
(about 0.7 nA per unit at fast and 70 C, from source and drain alike) flows
through the gate lines into the reference line, so that ammeter reads more
than the reference diode carries. The test ratios are unaffected, because
every unit loses alike. The bench now compares the channel currents of one
Ix unit and one reference unit in the double state, which gives 0.03 % at
typical, 0.21 % at slow and −0.07 % at fast. These figures come from
``signoff sim`` of bench ratios at each corner, on the schematic.

Operating point lost on the extracted log stage
-----------------------------------------------

The first conformance run on the extracted log stage read 61 % at slow. At
Iy = 320 nA every operating-point method failed, and ngspice's fallback
transient, at its default length, stopped while the 10 pF log loops were
still slewing, with the outputs near 0 V. The configuration now sets
``optran 1 1 1 1u 10m 2m``, so that a fallback transient runs long enough
to settle. It changes nothing where the operating point converges, and
conformance at slow reads 0.38 % with it.

Model slope high against the transistors
----------------------------------------

The first model of the log transfer read 0.26 mV of disagreement at fast
with the log stage extracted (0.30 mV with its schematic leaves), its slope
0.35 % to 0.45 % above the transistors' (``signoff sim`` of bench model at
fast, with and without ``--schematic``). The transdiode block run matched the
devices in the loop within 0.05 mV at equal channel current, so the
difference lay in the OTA. Its open-loop gain had been read with the
outputs unloaded, 69 dB at fast. In the front end the OTA's outputs carry
the gain stage's input gates and the transdiode gates, whose gate currents
at the OTA's output resistance of some gigaohms bring the gain down to
46 dB, so the inputs stood 0.32 mV apart at Iy = 20 nA (the lost deck run
by hand at fast with Iy = 20 nA and Ix = 125 nA, schematic leaves). The OTA's block run
now carries both loads, and its gain is read from a small-signal run at
0.01 Hz, because a DC sweep of the open-loop OTA ran the gain stage into
its rails at typical and 0 C and stopped with "timestep too small". The
model then agrees within 0.060, 0.059 and 0.067 mV at tt, slow and fast
(``signoff run``, log stage extracted).

Noise band cut short at both edges
----------------------------------

The noise decks analyse from 5 Hz at 20 points a decade, a grid on which
neither 10 Hz nor 1 kHz falls. The integration took only the points inside
the band, so it began at 11.2 Hz and ended at 944 Hz and read low. The
density is now interpolated at both edges on log-log axes and the whole
band is integrated, with a test on exactly that grid. Row noise at slow
went from 0.0770 % to 0.0776 % (whole ``signoff run`` before and after,
log stage extracted).

Transdiode sweep short at fast
------------------------------

The model's transdiode run first swept the source-gate voltage from 50 mV
upwards. At fast and 70 C the transdiode carries 26 nA at 50 mV, so the
fit range from 8 nA was not covered and the bench stopped, as it should.
The sweep now starts at −150 mV.

Stale log-stage netlist after a leaf changed
--------------------------------------------

The netlist of the log stage's schematic holds copies of its three leaves,
but its make rule depended on logstage.sch alone. After a change to
transdiodes.sch a run with ``--schematic`` kept simulating the old
transdiodes. The rule now depends on the leaves and the symbols as well.
CI builds from a clean tree and was not affected.

OpenROAD flow on the sequencer
------------------------------

The flow's final metrics hold only the worst setup and hold slack over both
corners, so the slow and fast figures could not be read from them. A final
report hook of the project's own (``flow/corner_slack.tcl``) records the
worst slack of each corner as metrics, and the report reader checks that the
worse of the two equals the flow's overall figure.

A core of 20 um to 120 um was moved onto the site and row grid (IFP-0028),
which left it 94.5 um high, under the 100 um that the power ring needs. The
core's edges are now given on that grid (100.8 um by 102.06 um) and the die
is enlarged to keep 20 um around it.

``flow/run.sh`` first created its work folder before checking that the
folder was allowed, so a refused path inside the source tree was left
behind empty. The path is now resolved and checked before anything is
made.

Conformance from 2 nA to 2 uA
-----------------------------

Bench wide reads the ratio error after the tester fit at the log-stage
output at typical. With the transdiodes as built and the log stage
extracted it gives 5.1 % at 2 uA and −2.1 % at 2 nA, against 1 % for the
stretch row conformance_wide. The top end is the slope of the transdiode
rising with inversion level, so it wants a larger W/L. The bottom end is
mostly the current lost from the input, 0.029 nA at typical (bench lost:
0.017 nA through the test path, 0.006 nA of transdiode gate current,
0.006 nA of well junction and 0.001 nA of drain junction), which alone
reads about −1.4 % at 2 nA. The rest, about −0.7 %, was not split
further. Even with no loss through the test path the bottom end would stay
near −1.3 % by this estimate, and the transdiode's own share of the loss
grows with its area. Four sizes were run with the log stage from its
schematic leaves (``signoff sim`` of bench wide at tt with
``--schematic``, the transdiode halves changed in a copy):

.. list-table::
   :header-rows: 1

   * - Transdiode (whole)
     - Error at 2 nA
     - Error at 2 uA
     - Worst
   * - 100 um by 1 um (built)
     - −2.16 %
     - 5.10 %
     - 5.10 %
   * - 100 um by 0.5 um
     - −2.72 %
     - 1.40 %
     - 2.72 %
   * - 200 um by 0.5 um
     - −2.94 %
     - −0.09 %
     - 2.94 %
   * - 50 um by 1 um
     - −1.18 %
     - 11.7 %
     - 11.7 %

None of the four sizes meets both ends. A W/L that flattens the top end
adds area and loss at the bottom, and the shorter devices lose more at the
bottom as well. The two shorter sizes were run on bench wide alone, and the
75 um by 0.25 um device of the trade above missed the noise row at slow. The
transdiodes stay at 100 um by 1 um, and the row stays unmet in
``signoff/pending`` with the built figure and the best one.

vcm followed the supply
-----------------------

With vcm at 0.45·VDD, VDD reached outp − outn with 0.235 V/V at 1 kHz at
Iy 20 nA and Ix 125 nA (bench ``ripple``, typical, log stage extracted),
0.95 % in ratio for 10 mV of ripple. The log stage's common-mode loop
carried vcm to logp and logn, the input nodes followed, and the photodiode
capacitance drew displacement currents that do not cancel when Ix differs
from Iy. vcm is now a fixed fraction of the reference diode's gate voltage,
buffered, and the ripple row reads 0.033 % at typical. Four ways of making
that level failed first, each in a scratch deck of the whole front end on
its schematic leaves:

- A diode near its zero-temperature-coefficient current fed through a PMOS
  mirror. The diode's gate sits near 0.85 V, which leaves the mirror almost
  no drain voltage at 1.08 V, and vcm followed VDD with 1.5e-2 V/V at
  typical and 0.12 V/V at slow, 70 C and 1.08 V. The reference current now
  runs that diode itself, so the iref pin sits at 0.85 V to 0.96 V.
- The divider tap driving vcm directly. About 50 fF inside the gain stage
  couples VDD into vcm, and the tap's 5 MOhm let it through with 1.0e-2 V/V
  at 10 kHz. A PMOS-input follower now drives vcm.
- A replica of the transdiodes, so that inx stays at one level. vcm then
  rises to 0.63 V to 0.67 V at fast, and at 70 C and 1.08 V on a fast die
  the log input pair went 72 mV to 117 mV into triode and outn reached
  0.906 V.
- A reference family 1 um wide. Its gate leakage took 89 nA of the 1 uA at
  fast and 70 C.

The log and test sinks moved to a second diode with a low gate voltage,
because the reference diode's gate is too high for their drains.

Noise target out of reach at slow
---------------------------------

The noise row read 0.0776 % at slow against its 0.08 % limit, and the
target is 0.07 % at every corner. The model's budget by device group at
slow (bench ``model``) gave the OTA's folding sources 24.7 % of the noise
power, its sinks 12.9 %, its input pair 19.4 %, the transdiodes 19.6 % and
the gain stage 23.2 %. Splitting each device's noise into flicker and
channel thermal noise (scratch ``.noise`` decks on the schematic leaves)
showed that the sources' noise is about three quarters thermal, which only
a lower g_m can cut, and a lower g_m at 12.5 nA needs a larger V_DSsat. At
slow with Iy = Ix = 400 nA and vcm at 0.51 V, the sources and the input pair
share about 116 mV of spare drain voltage, of which the pair needs 60 mV.

Attempts, all at slow on the schematic leaves:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at slow
     - Why it was not kept
   * - sinks 0.15 um by 160 um, or 0.3 um by 240 um
     - 0.0751 %, 0.0743 %
     - alone they leave the sources untouched
   * - PMOS unit 0.5 um by 200 um
     - 0.0744 %
     - the sources' and the CMFB tails' V_DSsat grow with the pair's
       headroom already spent
   * - sources at lower W/L on a diode of their own (0.25 um to 1 um by
       200 um to 400 um)
     - 0.0716 % to 0.0736 %
     - V_DSsat of 0.27 V to 0.35 V leaves the pair 51 mV down to −22 mV
   * - PMOS unit 0.75 um by 150 um, sinks 0.2 um by 150 um, MPCB
       1 um by 150 um
     - 0.0740 %
     - the pair keeps 59 mV, under its 60 mV target
   * - PMOS unit 0.65 um by 130 um, sinks 0.15 um by 130 um, MPCB
       0.4 um by 62 um (built)
     - 0.0744 %
     - kept: 66 mV for the pair at vcm 0.51 V, 45 mV for the sources

The built change gives 0.0697 % at typical, 0.0750 % at slow and 0.0662 %
at fast in the whole run (log stage extracted), so the target is met at
typical and fast. Removing every remaining flicker source of the sources and the
sinks would give about 0.072 % at slow. What is left lies in the gain
stage, the transdiodes and the input pair's thermal noise, which this
change does not touch.

Cascoded gain-stage pairs undid a cancellation
----------------------------------------------

The gain stage, driven alone at the operating point of Iy 20 nA and Ix
125 nA, turned VDD into 0.0097 V/V at outp − outn at typical, because the
drains of its four input devices follow VDD and their drain conductances
differ at that point. NMOS cascodes on those drains, with the Miller
capacitors returned to the cascode sources and 8 um output devices, cut
this to 0.0006 V/V at every corner and raised pm_gain to 75.6 degrees at
fast. In the whole front end the ripple row then read 0.068 % at typical
and 0.070 % at slow instead of 0.033 % and 0.027 %, and 0.066 % to 0.072 %
over 30 mismatch samples at typical. The log stage's own error, which comes
from the inputs' common-mode ripple through the photodiode capacitance, has
the opposite sign to the gain stage's, and the two largely cancel in the
built circuit, also under mismatch. The cascodes were not kept. The
tracking row would also have moved from 1.56 % to 2.2 %.

Gain-pair fault no longer caught
--------------------------------

The planted fault that gives the gain stage's signal pair a tenth of its
area raised the model's noise at slow to 0.0817 %, 2 % over the limit. After
the OTA's noise was lowered it reads 0.0791 % there (0.0751 % without the
fault). Before the bias block's feed device was narrowed, the OTA's block
run under this fault also failed to find an operating point at typical,
which is no catch. The design was not made noisier for the fault's sake. The fault
stays in the configuration as a listed miss in ``signoff/pending``, and a
second fault, the log OTA's input pair entered with a tenth of its length,
moves the model's noise to 0.0837 % at slow. With the bandgap's vcm and the wider pcasc
diode the fault reads 0.0791 % at slow (0.0750 % without it), and
ota_pair_length reads 0.0833 %.

vcm moved with process and temperature at the crossings
-------------------------------------------------------

vcm was a fixed fraction of an NMOS diode whose process and temperature
shifts cancel on slow cold and fast hot dies, and so add on the other two.
On ss at 70 C and 1.08 V it read 0.546 V and the log OTA's input pair was
48 mV out of saturation at Iy = Ix = 400 nA. On ff at 0 C it read 0.437 V
(bench stability, schematic leaves, crossings configuration). The diode
also held the iref pin at 0.77 V to 0.96 V. vcm now comes from a
current-mode bandgap, vcm = R3·(V_EB/R2 + V_T·ln 8/R1), built of kit pnp
diodes and rhigh ratios, so that the sheet spread of rhigh drops out.
It reads 0.477 V to 0.482 V at every corner and crossing. The bias copies
hang on a diode of eight 0.5 um by 40 um units at 125 nA each, and the
iref pin sits at 0.38 V to 0.46 V. The tries on the way, in scratch
decks of the whole front end on the schematic leaves:

- Uncascoded core sources let VDD into vcm with 3e-4 V/V at typical and
  7.5e-3 V/V at fast, from their output conductance. Longer sources alone
  gave 4.2, 2.7 and 1.8 %/V at L = 6, 12 and 24 um. The sources are now
  cascoded.
- A fixed 250 nA amplifier tail left a supply-dependent input offset of
  0.8 mV/V at fast. The tail now follows the core current.
- A start-up that sensed the core node locked at 0.12 V with vcm near
  0.08 V. The start-up now senses the core current, and one R2 is a unit
  shorter than the other, so the core cannot rest with the pnps off.
- With the gain stage's sense gate gone from vcm the follower kept 52 to
  55 degrees. A 1.35 pF capacitor on vcm gives 72 to 76 degrees without
  that load and 76 to 81 degrees with it.
- R3 of 15.5 units gave vcm near 0.496 V and of 15⅛ units 0.481 V to
  0.486 V, which left the input pair 5.7 mV on ss at 70 C and 1.08 V.
  15 units are kept.

The old diode with the ripple bench's iref from a PMOS mirror read 0.077 %,
0.33 % and 0.058 % at tt, slow and fast, because the mirror's output
conductance moved the reference current with VDD and vcm followed it.

Input-pair margin on slow dies when hot
---------------------------------------

A flat vcm leaves the log OTA's input pair little room on ss at 1.08 V and
70 C, because the pair's floor rises with the transdiodes' V_SG while row
vcm_fast holds vcm at 0.47 V or more on fast dies. With vcm at 0.477 V the
pair kept 9.1 mV at Iy = Ix = 400 nA against a 30 mV target. pcasc moves
the same margin between the pair and the folding sources, and the sources
have least room on ff at 1.08 V and 0 C. The first row and the last are
bench stability on the crossings with the bandgap's vcm. The others are
scratch operating points of the same deck with vcm forced to 0.475 V:

.. list-table::
   :header-rows: 1

   * - MPCB
     - input pair, ss, 1.08 V, 70 C, 400 nA
     - folding sources, ff, 1.08 V, 0 C
   * - 0.4 um by 62 um (as built)
     - 9.1 mV
     - 34 mV
   * - 0.5 um by 62 um
     - 30 mV
     - 20 mV
   * - 0.4 um by 50 um
     - 31 mV
     - 16 mV
   * - 1 um by 40 um, less strongly inverted
     - 112 mV
     - −42 mV
   * - 0.46 um by 62 um (built)
     - 21.5 mV
     - 25.5 mV

A weaker MPCB narrows the gap between the two cases (6 mV at 1 um by
40 um against 30 mV as built), but only at a level far from the one the
sources need. Both margins reach 30 mV only if vcm sits about 15 mV lower
on slow dies than on fast ones when hot, which the bandgap does not give
(about 4 mV). The built pcasc balances the two cases, and the 30 mV target
is not met at either.

Test run started during start-up
--------------------------------

The 30-sample function run at slow read 0.96 % at its worst sample (sample
8, mean 0.52 %). Each of the three worst samples (8, 2 and 18) was run
again on copies with the mismatch of one block taken out (``make
function-isolate``, ``doc/block_mismatch.py``), which keeps every other
device's mismatch draw as it was:

.. list-table::
   :header-rows: 1

   * - Sample
     - as sampled
     - bias
     - test path
     - log stage
     - log OTA
     - log OTA's output sinks
     - log CMFB
     - gain amplifier
     - gain divider
   * - 8
     - 0.956 %
     - 0.700 %
     - 0.849 %
     - 0.282 %
     - 0.284 %
     - 0.275 %
     - 0.977 %
     - 0.955 %
     - 0.957 %
   * - 2
     - 0.897 %
     - 1.064 %
     - 0.461 %
     - 0.452 %
     - 0.456 %
     - 0.470 %
     - 0.896 %
     - 0.893 %
     - 0.897 %
   * - 18
     - 0.854 %
     -
     -
     -
     -
     - 0.421 %
     -
     -
     -

The log OTA's two output sinks (0.15 um by 130 um) carry most of it. The
kit's 4 nm width sigma gives each a current sigma of 2.7 %. Their mismatch
did not enter through the DC transfer: the conformance bench's sample 8,
with the same draws, reads 0.30 %, and 0.3 nA forced into either sink of
the nominal circuit moves the conformance error by less than 0.01 %. It
entered through the first test state. The sequence began 0.37 ms after
the supply ramp, while the log OTA was still slewing its 10 pF loads from
a few nanoamperes to vcm, so the quarter state's reading was taken on a
moving output (16 mV of drift over the last half of the state in sample
8, 2.3 mV without mismatch), and the sinks' mismatch changed that
trajectory. The function bench now starts the test run 1.4 ms after the
ramp, when the front end has come up, and the datasheet gives that
delay as a condition of test mode. With that change, the bandgap vcm and
the new pcasc, the same run reads 0.73 % at its worst sample and 0.40 %
on average.
