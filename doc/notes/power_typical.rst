Power at the typical corner
===========================

What was seen
   The pattern bench at tt, 1.2 V, 27 C and 150 MHz drew 0.652 mW with the column extracted
   (CI run of 2026-12-25 on commit af1983b) against at most 0.6 mW (power). Split by rail
   (copies of signoff's tt pattern deck with 0 V sources in the feeds, ngspice outside CI,
   2026-12-25): the 16 columns 0.291 mW, control 0.313 mW, decoder 0.015 mW, array rail
   0.009 mW, sequencer and iso buffer 0.022 mW.

Cause
   Control took about 2.1 pJ a cycle against the plan's 1.4 pJ for the clock, the 22 input
   flip-flops and control. Every cycle it clocked all 22 input flops, passed every input
   through a dlygate4sd3 hold cell, and ran the three-cell write pulse chain on every access,
   reads included. The columns cost about 0.1 mW more than on the schematic, since the drawn
   bitlines carry about 30 fF each against the 6 fF estimate (design review row F8).

Attempts
   Each attempt is a copy of the tree with only netlist/control.spice changed, run with
   `signoff sim signoff/kouretainram.toml pattern --corner tt` on the extracted column
   (2026-12-25, six runs at once on eight cores). All three read and held the pattern
   without error, at 150 and at 200 MHz.

   ==  ==========================================================  ==========  ==============
   #   Change                                                      Power (mW)  Pattern errors
   ==  ==========================================================  ==========  ==============
   1   the 22 hold cells dlygate4sd3 to dlygate4sd1                 0.641       0
   2   the 16 write-data flops on a clock gated by ce, we and        0.632       0
       ready (sg13g2_lgcp_1 and a buf_4), the address clock
       buffer buf_4 to buf_2
   3   1 and 2, and the write pulse chain started only in a          0.617       0
       write cycle (and2 of writing and decoded)
   ==  ==========================================================  ==========  ==============

   The access bench at ss, 1.08 V and 100 C, where the input hold is tightest (note "Input
   hold at the slow corner"), read without error with 1 (3.58 ns) and with 3 (3.57 ns, bitline
   split 289 mV at sae, vddp at least 1.004 V) (signoff sim of the access bench on copies of
   the tree, 2026-12-25).

Fix taken
   Attempt 3 is in the control block: it saves 35 uW, about 11% of control's share, and
   changes no timing that a row judges at tt or at ss and 100 C. It leaves 17 uW to go.
   The rest of control is the clock and address flops, the timing chains and the drivers of
   sae, wl_en, wen and pre_n into 16 columns, which the column's own load sets. The largest
   share left is the columns, 0.291 mW, and a compact cell with shorter bitlines (row F8) is
   the fix there. Three attempts are recorded, so the row stays pending with its best figure
   until then.
