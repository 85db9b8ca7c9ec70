Wordline fall from wl_en
========================

With 0.6u on the wl_en pmos of the wordline nand and 1.5u on the driver nmos, the wordline fell 0.27 ns after wl_en at ss, 1.08 V and -20 C (scratch bench dec_tran, schematic, one run), over the 0.25 ns target. The wl_en pmos is now 1u and the driver nmos 2u. The fall is 0.204 ns and the rise 0.203 ns at ss.
