Bitcell write margin at the first sizing
========================================

The first sizing of the bitcell had a minimum-width access device (0.2 um), a 0.4 um pull-down and a 0.15/0.2 um pull-up. Its write margin, as bitline trip voltage at sf, 1.08 V and -20 C, had a mean of 298 mV and a sigma of 16 mV, so mean minus 4 sigma was 233 mV against the 250 mV budget (10 mismatch samples, schematic, scratch runs of bench write_margin). The slow NMOS access device could not pull the stored one down far enough against the pull-up.

The access device was widened to 0.3 um and the pull-down to 0.5 um, which keeps the cell ratio at 1.67, and the pull-up was lengthened to 0.3 um (pull-up ratio 0.22). The write_margin run with 30 samples at every corner gives a worst mean minus 4 sigma of 286 mV (sf and ss, 1.08 V, -20 C, schematic). The aged read SNM fell by about 25 mV in the mean and still has a worst mean minus 4 sigma of 104 mV (snm, ff, 1.08 V, 100 C, 30 samples, schematic).
