Column bench stopped at an idle clock edge
==========================================

What was seen
   The column's own bench (bench/column_alone.sp, the column extracted and its control
   pins driven by kit buffers) stopped at tt with "Timestep too small; time = 2.105e-08,
   timestep = 1.25e-23", naming the branch of vdin or viso (ngspice run of the deck that
   signoff sim signoff/column.toml column_rw --corner tt wrote, 2026-12-25). 21.05 ns is
   the end of the reference clock's rising ramp at edge 3, 0.14 ns before precharge ends.
   Nothing else switches there: the column sits in precharge with iso low.

Where it stops
   Every node was saved and the last accepted points read back. Apart from the reference
   clock buffer, the only nodes moving were the floating tails of the 16 sense amplifiers
   (0.92 V, rising about 0.1 mV each 10 ps) and the stack nodes of their output latches
   (set1 and rst1, about -0.09 V), which have no DC path while sae is low. The named
   branches carry only gate current of static buffers, so they show where the error check
   failed, not what diverged. The failing iterate itself was not printed.

What was tried (each a copy of the first version of the tt deck, one setting changed)
   - no reference clock buffer (the access time taken from the source): stopped at 21.05 ns
   - a 5 fF load on the reference clock: stopped at 21.05 ns
   - maxord=2: stopped at 21.05 ns
   - rshunt=1e9 (diagnosis only): stopped at 21.05 ns
   - a 50 ps step ceiling: ran to the end, 0 errors
   - reltol=1e-4: ran to the end, 0 errors
   The deck with its final edges stopped at the same time with the default reltol too.

Fix
   The bench sets reltol=1e-4, ten times tighter than ngspice's default, at every corner,
   with the reason beside it. It is the setting that the tool notes give for SG13G2's MOS,
   and it costs less than the step ceiling. The column ran to its end with 0 errors at all
   five corners (signoff sim signoff/column.toml column_rw, 2026-12-25, extracted).

First edges too short
   The first version of the bench drove the wordline gate straight from a 100 ps source
   pulse timed to the control's wordline edges. The gate's own 0.15 ns delay and slow rise
   cut the read wordline to 0.78 V, and the split at sae was 15 to 20 mV against 244 mV with
   the control (signoff sim signoff/column.toml column_rw --corner tt, extracted, 2026-12-25).
   The bench now times its source to the control's wordline enable, drives it through a
   buf_4 and the row route as the control does, and gives 230 mV at tt.
