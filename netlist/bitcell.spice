* sizing for end of life
* Holding a one on q for years raises the threshold of xpu_q by 40 mV of
* NBTI. In a read the access device also pulls that node up from its
* bitline, so the aged pull-up costs only about 5 mV of the q-high lobe, and
* the cell ratio of 1.67 keeps the aged read snm far above its mean-4sigma
* budget. The pull-ups are long and weak because write margin, not aging,
* is the tight figure (sf, 1.08 V, -20 C).
.subckt bitcell bl blb wl vdda vssa vss

* long pull-up: pull-up ratio 0.22 for write margin
xpu_q q qb vdda vdda sg13_lv_pmos w=0.15u l=0.3u
* cell ratio 1.67 for aged read snm
* source on vssa, which rises in sleep, body on vss
xpd_q q qb vssa vss sg13_lv_nmos w=0.5u l=0.13u
* wide access: write margin and read current
xpg_q bl wl q vss sg13_lv_nmos w=0.3u l=0.13u

* mirror of the q side
xpu_qb qb q vdda vdda sg13_lv_pmos w=0.15u l=0.3u
xpd_qb qb q vssa vss sg13_lv_nmos w=0.5u l=0.13u
xpg_qb blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u
.ends
