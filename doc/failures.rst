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

In the first function run the gain-stage output collapsed towards zero and
recovered every 35 us, through the whole 9 ms, while every loop showed more
than 60 degrees of margin in the stability bench. The oscillation began at
power-up, while the log-stage outputs were still far below vcm, and then
persisted as a limit cycle. Which element of the first cut caused it was
not isolated. After the gain stage was resized (output devices matched so
that the stage nodes sit at the CMFB level, longer and wider first-stage
devices, 2 pF from each output to the divider midpoint), the output settles
once its inputs reach their range.

Gain-stage ringing at start-up
------------------------------

From a supply ramp the log OTA slews its 10 pF loads from a few nanoamperes,
so the gain-stage inputs stay between 0.1 V and 0.25 V for about 0.3 ms.
During that time the gain stage rings between the rails with a period near
10 us. With the log pair cut off, the CMFB drives its sense pair towards
cut-off, the pair's tail leaves saturation, the degeneration between the
split tails is lost and the common-mode loop gain rises about 25 times. The
ringing ends once the inputs come up, and the test sequence starts later.
It is not fixed yet.

Noise of the gain stage
-----------------------

The noise row is taken at the gain-stage output and divided by the slope
there, so the gain stage's own noise counts. With PMOS first-stage loads of
16 um by 16 um the gain stage added 21 uV at its input, almost all flicker
of those loads, and the chain reached 0.091 % at typical and 0.111 % at slow
against 0.08 %. Longer loads put too much gate capacitance on the CMFB node
(28 degrees of common-mode margin). Degenerating the loads by 60 kOhm of
rhigh brought the gain stage to 14 uV and the chain to 0.077 % at typical,
but 0.085 % at slow. Larger degeneration leaves the CMFB sense pair without
headroom at slow, where the CMFB saturated or the start-up oscillated.
