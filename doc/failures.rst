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
