Settled sleep window still drifting
===================================

What was seen
   The settled case of the sleep bench starts asleep, with every storage node held by .ic at
   0.55 of vdd and let go at the start of the transient. sleep_na and vdda_sleep_v are read over
   the second half of its 1 us of sleep. In the runs of 2026-12-24 (signoff sim, sleep bench, one
   corner each, schematic) vdda still moved over that window by 78 mV/us at tt (old deck, before
   the drift figure was printed), 64 mV/us at sf, 9.8 mV/us at fs and 8.5 mV/us at ff, always
   upwards: vdda settles above 0.55 of vdd at every corner run so far (0.82 V at tt and ff,
   0.72 V at sf and 0.62 V at fs at the end of the window).

Cause
   The starting level is one fraction of vdd for every corner, and vdda relaxes towards its own
   level through the weak clamp diode with a time constant of the order of a microsecond.

Consequence
   While vdda rises, vdd also charges vdda's capacitance, so sleep_na reads high and
   vdda_sleep_v reads low. Both errors are on the safe side for their rows, but the figures are
   not the settled ones the specification asks for.

Fix (open)
   The row sleep_settled asks for a drift of at most 10 mV/us at every corner and stays on the
   pending list until it is met. A starting level nearer each corner's own settled level, or a
   longer settled window, is the next step.
