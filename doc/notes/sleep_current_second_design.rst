Sleep current, second design
============================

Design
   The cells' pull-down sources sit on vssa, which a footer (16 um NMOS, gate made on vdd from
   main_n) holds at ground in operation. In sleep the footer is off and vssa rises until two
   diode-connected NMOS in series carry the array's leakage. vdda sits one PMOS diode below
   vdd. The last stages of pre_n and sae are NAND gates on vdd, forced high while soft_n is
   high, so the precharge and isolation devices are off and the bitlines float. The
   sequencer's core (its state flops, clock hold and clock gate) is switched off by an 8 um
   PMOS header, and its shell on vdd forces the outputs. The shell's iso gate drives iso with
   no buffer.

Split at ff
   A copy of the sleep deck at ff, 1.32 V and 100 C, with a 0 V source in each vdd branch of
   the top level, run over the settled case only (ngspice outside CI, extracted column, the
   design as committed, 2026-12-26). The currents are averaged over cycles 20 to 40 with clk
   running. The three branches add up to the total within 0.1 nA. Single devices were read
   from the same run, and the gates of the shell and the control block from the operating
   point of a copy with a 0 V source in every vdd pin (clk low).

   ===============================================================  =======  ========
   Branch                                                           nA       Budget
   ===============================================================  =======  ========
   256 cells (PMOS clamp 145.7, array header 2.6)                   148.3    150
   soft headers (4 x 4.9) and main headers (3 x 8.2)                44.3     50
   sequencer shell with clk low, core header included               37.4
   clk pumping into the shell's two gates that take clk             14.1
   sae last stage (3.7 in its off stack, 28.3 into the sae gates    32.0
   of the 16 sense amplifiers)
   pre_n last stage and the awake inverter                          5.4
   footer driver                                                    0.6
   rest of the power header (decoupling, vddp loads)                2.2
   total                                                            284.2    300
   ===============================================================  =======  ========

   The plan's line for the shell, the core header, the iso, footer and last-stage drivers and
   the clamps was 40 nA, and these take 89.5 nA. The cells and headers are inside their
   lines, so the total leaves 15.8 nA of the 60 nA margin.

   In the shell the largest single cell was an inv_2 on clk_gated at 15.3 nA (its off PMOS);
   an inv_1 replaced it at about 7.4 nA. The core's header leaks 5.6 nA. The sae gates draw gate
   tunnelling current while sae sits at vdd: holding sae at ground instead (its last stage on
   vddp) took the control branch to 5.4 nA but let the bitlines fall to 57 mV and the array
   leak 40 nA more, 285.4 nA in all in the operating point against 277.7 nA.

Levels
   At the end of the settled window in the CI run of 2026-12-26 on commit e07f89c (sleep bench,
   extracted column): vdda 1.147 V at ff and 0.892 V at fs, the lowest; vssa 0.535 V at ff and
   0.571 V at sf, the highest. The bitlines float at 0.11 V at ff, one weak junction above
   vddp's n-well, and at 0.45 V at ss, near vssa.

Options not taken
   A second diode in the ground clamp, in place of one, took the array from 195 to 135 nA at
   ff (vssa 0.28 to 0.52 V). A weaker vdda clamp (0.15/4 um) saved another 8 nA but took vdda
   at fs down to 0.62 V, so the retention level at the worst pair of corners fell below
   0.2 V, where the hold butterfly has no margin. The 4/0.3 um clamp raises vdda at fs to
   0.89 V for about 10 nA at ff.
