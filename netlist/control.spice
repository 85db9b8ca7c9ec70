.subckt control clk_gated ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ready ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 pre_n wl_en wen sae soft_n vddp vdd vss

xtie reset_n vddp vss sg13g2_tiehi

* clock buffers
* buf_2: the 6 flops of ce, we and the address, about 20 fF
xclock_reg clock_reg clk_gated vddp vss sg13g2_buf_2
xclock_time clock_time clk_gated vddp vss sg13g2_buf_2
* The 16 write-data flops are clocked only on an edge that takes a write, so their
* clock pins and internal nodes stay still in reads and idle cycles (about 19 uW of
* the 0.652 mW at tt by the Liberty energies). The kit's latch clock gate holds its
* enable while clk is high, so a late change of loading cannot cut a clock pulse.
* and3_1: loading is ce and we and ready, the same terms as accept and the op flop
xloading loading ce_held we_held ready vddp vss sg13g2_and3_1
xdata_gate clock_data_gated clk_gated loading vddp vss sg13g2_lgcp_1
* buf_4: 16 flop clock pins, about 45 fF
xclock_data clock_data clock_data_gated vddp vss sg13g2_buf_4

* input hold delay
* Every input passes a delay cell before its flop. clk_gated follows the clk pin by
* 0.65 ns at ss and 100 C (access deck on a copy of the tree, extracted column), through
* the sequencer's core on its own rail and the shell's isolation gates, and the clock
* buffers come after it, later than an input launched 0.5 ns after the edge may change. The dlygate4sd1 cells that covered the earlier 0.55 ns let the flops
* take the next cycle's inputs behind the new sequencer, so the sd3 cells are back.
xhold_ce ce_held ce vddp vss sg13g2_dlygate4sd3_1
xhold_we we_held we vddp vss sg13g2_dlygate4sd3_1
xhold_a0 a0_held a0 vddp vss sg13g2_dlygate4sd3_1
xhold_a1 a1_held a1 vddp vss sg13g2_dlygate4sd3_1
xhold_a2 a2_held a2 vddp vss sg13g2_dlygate4sd3_1
xhold_a3 a3_held a3 vddp vss sg13g2_dlygate4sd3_1
xhold_d0 d0_held d0 vddp vss sg13g2_dlygate4sd3_1
xhold_d1 d1_held d1 vddp vss sg13g2_dlygate4sd3_1
xhold_d2 d2_held d2 vddp vss sg13g2_dlygate4sd3_1
xhold_d3 d3_held d3 vddp vss sg13g2_dlygate4sd3_1
xhold_d4 d4_held d4 vddp vss sg13g2_dlygate4sd3_1
xhold_d5 d5_held d5 vddp vss sg13g2_dlygate4sd3_1
xhold_d6 d6_held d6 vddp vss sg13g2_dlygate4sd3_1
xhold_d7 d7_held d7 vddp vss sg13g2_dlygate4sd3_1
xhold_d8 d8_held d8 vddp vss sg13g2_dlygate4sd3_1
xhold_d9 d9_held d9 vddp vss sg13g2_dlygate4sd3_1
xhold_d10 d10_held d10 vddp vss sg13g2_dlygate4sd3_1
xhold_d11 d11_held d11 vddp vss sg13g2_dlygate4sd3_1
xhold_d12 d12_held d12 vddp vss sg13g2_dlygate4sd3_1
xhold_d13 d13_held d13 vddp vss sg13g2_dlygate4sd3_1
xhold_d14 d14_held d14 vddp vss sg13g2_dlygate4sd3_1
xhold_d15 d15_held d15 vddp vss sg13g2_dlygate4sd3_1

* input registers
* ce is accepted only where ready was already high
xaccept accept ce_held ready vddp vss sg13g2_and2_1
xreg_op op clock_reg accept reset_n vddp vss sg13g2_dfrbpq_1
xreg_we write write_n clock_reg we_held reset_n vddp vss sg13g2_dfrbp_1
* drive 2: address fans out into the predecoders
xreg_a0 ra0 clock_reg a0_held reset_n vddp vss sg13g2_dfrbpq_2
xreg_a1 ra1 clock_reg a1_held reset_n vddp vss sg13g2_dfrbpq_2
xreg_a2 ra2 clock_reg a2_held reset_n vddp vss sg13g2_dfrbpq_2
xreg_a3 ra3 clock_reg a3_held reset_n vddp vss sg13g2_dfrbpq_2
xreg_d0 wd0 clock_data d0_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d1 wd1 clock_data d1_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d2 wd2 clock_data d2_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d3 wd3 clock_data d3_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d4 wd4 clock_data d4_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d5 wd5 clock_data d5_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d6 wd6 clock_data d6_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d7 wd7 clock_data d7_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d8 wd8 clock_data d8_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d9 wd9 clock_data d9_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d10 wd10 clock_data d10_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d11 wd11 clock_data d11_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d12 wd12 clock_data d12_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d13 wd13 clock_data d13_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d14 wd14 clock_data d14_held reset_n vddp vss sg13g2_dfrbpq_1
xreg_d15 wd15 clock_data d15_held reset_n vddp vss sg13g2_dfrbpq_1

* operation
xread reading op write_n vddp vss sg13g2_and2_1
xwrite writing op write vddp vss sg13g2_and2_1

* address settle
* about 0.6 ns at ss: register clk-to-q plus the predecoder, so no wordline glitches
xsettle1 settle1 clock_time vddp vss sg13g2_dlygate4sd3_1
xsettle decoded settle1 vddp vss sg13g2_dlygate4sd1_1

* sense delay
* Two delay cells and a buffer. The first drawn column's bitlines carried about 30 fF
* of wiring, and one cell left a split of 67 mV at sae at ss and -20 C; the second adds
* about 0.18 ns at ss. The redrawn column's bitlines carry 11 fF, where one cell gives
* 284 mV at ss and 100 C (access deck, extracted column), but with one cell the
* whole-macro runs stopped with "timestep too small" in the reads at ss and sf (pattern)
* and ss and fs (sleep), where the 16 latches regenerate from a smaller split (CI run of
* commit 30329cc; design note "Whole-macro runs stopped with 'timestep too small'"), so
* both cells stay. The wordline ends from this tap too, so a longer delay keeps it up longer.
xsense1 sense1 decoded vddp vss sg13g2_dlygate4sd1_1
xsense2 sense2 sense1 vddp vss sg13g2_dlygate4sd1_1
xsense sensed sense2 vddp vss sg13g2_buf_1

* write pulse length
* and2_1: the chain starts only in a write cycle; fed from decoded alone, its three
* cells switched on every access, reads included.
xpulse_start pulse_start writing decoded vddp vss sg13g2_and2_1
xpulse1 pulse1 pulse_start vddp vss sg13g2_dlygate4sd3_1
xpulse pulsed pulse1 vddp vss sg13g2_dlygate4sd2_1
xpulse_n pulsed_n pulsed vddp vss sg13g2_inv_1

* wordline enable
* Reads end the wordline from the sense delay tap ahead of the sae gate and driver, so
* the wordline falls about 0.1 to 0.2 ns after sae instead of 0.7 ns later with the
* bitline at ground. The tap before it (sense1) dropped the wordline ahead of sae.
xwrite_done write_done writing pulsed vddp vss sg13g2_and2_1
xstop stop_n reading sensed write_done vddp vss sg13g2_a21oi_1
xwl_gate wl_gate op decoded stop_n vddp vss sg13g2_and3_1
* buf_4: 16 wordline gates in the decoder and the row route
xwl_buf wl_en wl_gate vddp vss sg13g2_buf_4

* sense enable
* clock_time ends sae with the clock so the sense nodes precharge in the low phase
xsae_gate sae_gate_n reading sensed clock_time vddp vss sg13g2_nand3_1

* write pulse
xwen_gate wen_gate writing decoded pulsed_n vddp vss sg13g2_and3_1
* buf_4: 32 write pull-down gates, about 50 fF
xwen_buf wen wen_gate vddp vss sg13g2_buf_4

* precharge
* the wl_en copy is delayed like the wordline driver, so precharge never overlaps the wordline
xwl_late wl_late wl_en vddp vss sg13g2_dlygate4sd1_1
xpre_gate pre_gate_n clock_time wl_late wen vddp vss sg13g2_nor3_1

* last stages on vdd
* While vddp is off (soft_n high) these hold sae and pre_n at vdd, so the isolation
* and precharge devices are off and the bitlines float between ground and vssa. They
* follow soft_n, not iso: iso stays high for two cycles of wake with vddp up, and a
* sae held high then would fire the sense latches into their output latches.
* long pmos: soft_n is high in sleep, so this pmos leaks
xawake_p awake soft_n vdd vdd sg13_lv_pmos w=0.5u l=0.3u
* minimum nmos: awake falls only at sleep entry
xawake_n awake soft_n vss vss sg13_lv_nmos w=0.3u l=0.13u
* 6u pull-up: 16 latch tails and isolation gates, about 150 fF, as the buf_8 it replaces
xsae_p sae sae_gate_n vdd vdd sg13_lv_pmos w=6u l=0.13u
* 0.5u: only holds sae high while vddp is off
xsae_awake_p sae awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 4u stack: ends sae in the low phase; wider stacks leak more in sleep
xsae_n sae sae_gate_n sae_stack vss sg13_lv_nmos w=4u l=0.13u
* awake at the foot: the other gate sits at vddp's sleep level, and the off foot then
* sees a small drain voltage
xsae_awake_n sae_stack awake vss vss sg13_lv_nmos w=4u l=0.13u
* 6u pull-up: 48 precharge gates, about 70 fF, ends the precharge at the clock edge
xpre_p pre_n pre_gate_n vdd vdd sg13_lv_pmos w=6u l=0.13u
* 0.5u: only holds pre_n high while vddp is off
xpre_awake_p pre_n awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 4u stack: starts the precharge within the low phase at 200 MHz
xpre_n pre_n pre_gate_n pre_stack vss sg13_lv_nmos w=4u l=0.13u
xpre_awake_n pre_stack awake vss vss sg13_lv_nmos w=4u l=0.13u
.ends
