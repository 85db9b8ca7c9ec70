.subckt precharge_write bl blb pre_n wen din vddp vss

* precharge and equalise
* 1u: a fully written 20 fF bitline back to 95% in 1.5 ns at ss
xmpbl bl pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u
xmpblb blb pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u
* half width: the equaliser only trims the last few mV
xmpeq bl pre_n blb vddp sg13_lv_pmos w=0.5u l=0.13u

* data complement
* small: one local gate load
xmninv din_n din vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpinv din_n din vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* write pull-downs
* 1.2u stacks: bitline to ground early in the pulse, far stronger than the cell pull-up
xmnwbl bl wen pull vss sg13_lv_nmos w=1.2u l=0.13u
xmndbl pull din_n vss vss sg13_lv_nmos w=1.2u l=0.13u
xmnwblb blb wen pullb vss sg13_lv_nmos w=1.2u l=0.13u
xmndblb pullb din vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
