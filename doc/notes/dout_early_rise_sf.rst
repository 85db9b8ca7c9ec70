dout rising early in the settled sleep case at sf
=================================================

What was seen
   The sleep bench measures wake from sleep falling to the last dout bit of the first read
   that must rise. In the settled case at sf (1.08 V, -20 C) that figure is far shorter than
   the sequencer allows: 12.22 ns in the CI run of 2026-12-26 on commit ab723a6 (sleep falling
   0.5 ns after an edge) and 8.63 ns in the CI run of commit dc42f26 (sleep falling 4.1 ns
   after an edge), against 35.3 to 39.0 ns for every other case and corner. So at least one
   dout bit that the first read drives high crosses half supply within about two clock cycles
   of sleep falling, before ready, and only at sf and only when the run starts from its DC
   sleep state. The data read back is right (0 errors), and the wake row, judged at ss, is
   not affected.

What is known
   Nothing more: the runs save dout but write no waveforms, and the case has not been rerun.
   The likeliest places are the sense amplifiers' output latches and the dout clamps as iso
   falls with vddp still coming up. It is open; the datasheet's "dout low in sleep" holds in
   sleep, and whether dout stays low from sleep falling until the first read is not yet shown.
