.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din sae iso q vddp vdda vssa vss

* cells
xcell0 bl blb wl0 vdda vssa vss bitcell
xcell1 bl blb wl1 vdda vssa vss bitcell
xcell2 bl blb wl2 vdda vssa vss bitcell
xcell3 bl blb wl3 vdda vssa vss bitcell
xcell4 bl blb wl4 vdda vssa vss bitcell
xcell5 bl blb wl5 vdda vssa vss bitcell
xcell6 bl blb wl6 vdda vssa vss bitcell
xcell7 bl blb wl7 vdda vssa vss bitcell
xcell8 bl blb wl8 vdda vssa vss bitcell
xcell9 bl blb wl9 vdda vssa vss bitcell
xcell10 bl blb wl10 vdda vssa vss bitcell
xcell11 bl blb wl11 vdda vssa vss bitcell
xcell12 bl blb wl12 vdda vssa vss bitcell
xcell13 bl blb wl13 vdda vssa vss bitcell
xcell14 bl blb wl14 vdda vssa vss bitcell
xcell15 bl blb wl15 vdda vssa vss bitcell

* periphery
xprecharge_write bl blb pre_n wen din vddp vss precharge_write
xsense_amp bl blb sae iso q vddp vss sense_amp

* bitline routing
xwire_bl bl vss wire_bitline
xwire_blb blb vss wire_bitline
.ends
