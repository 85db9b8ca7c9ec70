.subckt power_header vdd vddp vdda soft_n main_n vss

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
* weak diode, vdda about 0.6 v at fs 100 c with 256 leaking cells, lower at ff to cut their leakage
xclamp vdda vdda vdd vdd sg13_lv_pmos w=0.3u l=2u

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
