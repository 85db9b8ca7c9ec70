Sense delay too short for the drawn bitlines
============================================

What was seen
   Once the macro configuration took the extracted column, the split at sae in column_rw
   (control on its schematic, column extracted) was 65 mV at ss and -20 C, against the
   plan's 100 mV at every corner (signoff sim signoff/kouretainram.toml column_rw --corner
   ss, 2026-12-25, extracted column). The drawn bitlines carry about 30 fF of wiring each
   where the schematic's estimate gave 6 fF (design note "Drawn bitlines five times the
   estimate"), so the same sense delay leaves the cells about a third of the split.

Cause
   The sense delay (one dlygate4sd1 and a buf_1, about 0.27 ns at ss) was tuned on the
   schematic column with the estimated wire loads. The wordline also ends from this tap, so
   on the heavier bitline the wordline fell before the cells had pulled the bitline far.

Fix
   A second dlygate4sd1 in the sense delay. sae moves about 0.18 ns later at ss and the
   wordline stays up as long, and the split at sae became 204 mV at ss for 0.12 ns more
   access (2.67 ns against 2.55 ns), on a copy of the same ss deck. At tt and ff the
   split became 244 mV and 263 mV, access 1.72 ns and 1.28 ns (signoff sim, same
   configuration, tt and ff, 2026-12-25, extracted column). The whole-macro figures after
   the change are those of the sign-off run given in the README.

After the redraw
   The redrawn column's bitlines carry 11 fF of wiring. With the second delay cell cut, on a
   copy of the tree with the redrawn column extracted, the access deck at ss and 100 C gave a
   split of 284 mV at sae and 3.23 ns of access, and the pattern deck at ss (1.08 V, -20 C)
   ran to its end with 0 errors at 150 and 200 MHz (signoff sim of access and pattern,
   2026-12-26). In the CI run of commit 30329cc, which also held a vss shield in the sense
   amplifier, four whole-macro runs stopped with "Timestep too small ... trouble with node
   vdd" in reads: the pattern runs at ss (395.995 ns) and sf (222.157 ns) and the sleep
   runs at ss (1.58265 us) and fs (1.58904 us, both in the reads after wake). That is the
   divergence of the regenerating latches in design note "Whole-macro runs stopped with
   'timestep too small'", which a larger split at sae has so far avoided, so the second cell
   stays; the faster read waits for the sense timing work that takes every corner's split.
