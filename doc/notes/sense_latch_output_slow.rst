Slow set path behind the sense latch
====================================

With a 120 mV input the first sense amplifier took 0.73 ns from sae to q at ss
(scratch run of the sense amplifier alone with 20 fF bitlines, schematic, ss,
1.08 V, -20 C). The long input pair (2 um by 0.5 um) regenerated slowly, the
low-threshold inverters on the sense nodes had 0.3 um pull-ups, the set gate was
a three-input stack of 0.6 um devices, and q was driven from held_n, which made
the latch node drive the large output stage.

The input pair is now 4 um by 0.25 um (the same area, so the same offset), the
tail is 3 um, the set and reset gates are two-input with 1 um stacks (iso already
forces held_n high), and q follows held through a small and a large inverter.
sae to q fell to 0.51 ns for a set and 0.57 ns for a reset in the same run.
