.subckt sense_amp bl blb sae iso q vddp vss

* isolation
* The sense nodes are precharged and equalised through these devices by the
* column precharge, so they stay on while sae is low.
* 1u: sense nodes follow the bitlines within a few ps
xmpisol bl sae sense vddp sg13_lv_pmos w=1u l=0.13u
xmpisolb blb sae senseb vddp sg13_lv_pmos w=1u l=0.13u

* latch
* 4u x 0.25u: 1 um2 input pair for an offset sigma near 5 mV, short for gain
xmnlat sense senseb tail vss sg13_lv_nmos w=4u l=0.25u
xmnlatb senseb sense tail vss sg13_lv_nmos w=4u l=0.25u
* 1u x 0.3u: restores the winning node, mismatch behind the nmos gain
xmplat sense senseb vddp vddp sg13_lv_pmos w=1u l=0.3u
xmplatb senseb sense vddp vddp sg13_lv_pmos w=1u l=0.3u
* 3u tail: resolves 100 mV in about 0.15 ns at ss
xmntail tail sae vss vss sg13_lv_nmos w=3u l=0.13u

* sense node inverters
* low threshold: output stays low through the winning node's common-mode dip
xmnfall lose sense vss vss sg13_lv_nmos w=1u l=0.13u
xmpfall lose sense vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmnfallb loseb senseb vss vss sg13_lv_nmos w=1u l=0.13u
xmpfallb loseb senseb vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* clear input
xmniso iso_n iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpiso iso_n iso vddp vddp sg13_lv_pmos w=0.3u l=0.13u

* set and reset, gated by sae
* set_n falls when senseb loses (bl above blb)
* 1u stacks: the latch flips within about 80 ps at ss
xmnset1 set_n sae set1 vss sg13_lv_nmos w=1u l=0.13u
xmnset2 set1 loseb vss vss sg13_lv_nmos w=1u l=0.13u
xmpset1 set_n sae vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xmpset2 set_n loseb vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xmnrst1 reset_n sae rst1 vss sg13_lv_nmos w=1u l=0.13u
xmnrst2 rst1 lose vss vss sg13_lv_nmos w=1u l=0.13u
xmprst1 reset_n sae vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xmprst2 reset_n lose vddp vddp sg13_lv_pmos w=0.4u l=0.13u

* sr latch
* held = nand(set_n, held_n) and held_n = nand(reset_n, held, iso_n), so iso
* holds held_n high and clears held once sae is low.
xmnh1 held set_n h1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnh2 h1 held_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xmph1 held set_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmph2 held held_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmnhn1 held_n reset_n hn1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnhn2 hn1 held hn2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnhn3 hn2 iso_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xmphn1 held_n reset_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmphn2 held_n held vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmphn3 held_n iso_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* output driver
* q follows held through two stages, so the set path stays three gates long
* 0.5u/1u stage: light load on the latch node
xmnout held_b held vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpout held_b held vddp vddp sg13_lv_pmos w=1u l=0.13u
* 1.2u/2.4u: 20 fF of dout route and load in about 60 ps
xmpq q held_b vddp vddp sg13_lv_pmos w=2.4u l=0.13u
xmnq q held_b vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
