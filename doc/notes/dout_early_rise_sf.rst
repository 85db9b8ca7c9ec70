dout pulse at wake, crossing half supply at sf
==============================================

What was seen
   The sleep bench measures wake from sleep falling to the last dout bit of the first read
   that must rise. In the settled case at sf (1.08 V, -20 C) that figure is far shorter than
   the sequencer allows: 12.22 ns in the CI run of 2026-12-26 on commit ab723a6 (sleep falling
   0.5 ns after an edge) and 8.63 ns in the CI run of commit dc42f26 (sleep falling 4.1 ns
   after an edge), against 35.3 to 39.0 ns for every other case and corner. The data read back
   is right (0 errors), and the wake row, judged at ss, is not affected.

Where
   A copy of the sleep deck of the CI run of dc42f26 at sf, cut after edge 56 and saving the
   control lines and every dout (ngspice, one run, 2026-12-26, extracted column, the other
   blocks on their schematics): sleep falls at 270.98 ns, the
   soft header turns on 4 ns later and vddp rises. From about 8 to 9.5 ns after the fall, with
   vddp near 0.75 V, all sixteen dout pins rise together to 0.59 V and fall back to 0 V when sae
   falls; ready rises 23.7 ns after the fall. iso is high throughout.

Cause
   While vddp is off, the last stage of sae holds it at vdd (so the isolation devices stay
   off); once soft_n falls, sae comes from the control block on the rising vddp and falls only
   when vddp is high enough, about 0.75 V at sf. In that interval sae is high with vddp up and
   the sense nodes undefined, so the latch's set and reset gates, which sae enables, pull
   set_n or reset_n low. The output SR latch lets iso hold held_n high but not keep held low
   while set_n is low, so held rises and the 2.4 um output pmos drives q, and dout through it,
   against the 0.3 um dout clamp that iso turns on. At sf the pmos is strong and the clamp weak,
   so dout crosses half supply; at the other corners it stays below.

Fix (not yet made)
   The set and reset of the output latch must be held off while iso is high: iso_n in the set
   and reset stacks, or held cleared by iso whatever set_n does, at the cost of a device in
   the read path, which the access rows must then show. A wider dout clamp would only shrink
   the pulse. Until then dout is valid only while ready is high.
