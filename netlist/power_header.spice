.subckt power_header vdd vddp vdda vssa soft_n main_n vss

* soft header
* 28u at l=0.3u charges vddp to 90% in about 10 ns at ss -20 c with about 3 ma at ff
xsoft1 vddp soft_n vdd vdd sg13_lv_pmos w=7u l=0.3u
xsoft2 vddp soft_n vdd vdd sg13_lv_pmos w=7u l=0.3u
xsoft3 vddp soft_n vdd vdd sg13_lv_pmos w=7u l=0.3u
xsoft4 vddp soft_n vdd vdd sg13_lv_pmos w=7u l=0.3u

* main header
* l=0.3u has the least leakage for its on-resistance at ff 100 c
* with the soft header, 64u leaks under 50 na at ff 100 c and gives about 80 ohm at ss
xmain1 vddp main_n vdd vdd sg13_lv_pmos w=12u l=0.3u
xmain2 vddp main_n vdd vdd sg13_lv_pmos w=12u l=0.3u
xmain3 vddp main_n vdd vdd sg13_lv_pmos w=12u l=0.3u

* array header
* cell currents are small, 4u restores vdda within a cycle of main_n
xarray vdda main_n vdd vdd sg13_lv_pmos w=4u l=0.3u

* retention clamp
* A strong diode: the lowest vdda (fs, 1.08 v, 100 c) and the highest vssa (sf, -20 c)
* bound the hold butterfly, and 4u keeps vdda near 0.89 v there. At ff it costs a few
* na, because the cells' leakage hardly falls with vdda.
xclamp vdda vdda vdd vdd sg13_lv_pmos w=4u l=0.3u

* array footer
* on with the main header; 16u holds vssa within 30 mV of vss with a whole row
* reading at ss. l=0.13u leaks least here: at ff 100 c a 0.2u nmos leaks more
xfooter1 vssa footer_on vss vss sg13_lv_nmos w=8u l=0.13u
xfooter2 vssa footer_on vss vss sg13_lv_nmos w=8u l=0.13u

* footer driver on vdd
* main_n is high in sleep, so the long pmos is the one that leaks
xfooter_p footer_on main_n vdd vdd sg13_lv_pmos w=0.5u l=0.3u
* minimum nmos: the footer turns off only at sleep entry
xfooter_n footer_on main_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* ground clamp
* Two diodes in series: vssa rises to about 0.5 v at ff 100 c, where the array leaks
* about 146 na against 195 na over one diode at 0.28 v (operating points at ff). A single diode cannot be made
* weaker, because a narrower or longer device leaks more in this kit.
xground_clamp1 vssa vssa ground_clamp vss sg13_lv_nmos w=0.3u l=0.13u
xground_clamp2 ground_clamp ground_clamp vss vss sg13_lv_nmos w=0.3u l=0.13u

* decoupling
* 1000 um2 of nmos gate, about 12 pf at vdd; l=2u keeps the channel resistance near 3 ohm
xdecap1 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap2 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap3 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap4 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap5 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap6 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap7 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap8 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap9 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
xdecap10 vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=5
.ends
