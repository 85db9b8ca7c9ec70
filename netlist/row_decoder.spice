.subckt row_decoder a0 a1 a2 a3 wl_en iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* address complements
* pmos drives two predecode inputs, nmos half of it for a mid-rail trip
xmp_a0n a0n a0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmn_a0n a0n a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_a1n a1n a1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmn_a1n a1n a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_a2n a2n a2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmn_a2n a2n a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_a3n a3n a3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmn_a3n a3n a3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* iso blocks the a1 a0 predecoder, so no driver fights the clamps
* iso is static in operation, so small
xmp_iso iso_n iso vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xmn_iso iso_n iso vss vss sg13_lv_nmos w=0.3u l=0.13u

* predecode a1 a0
xpa0 a1n a0n iso_n pa0 vddp vss row_decoder_predecode3
xpa1 a1n a0 iso_n pa1 vddp vss row_decoder_predecode3
xpa2 a1 a0n iso_n pa2 vddp vss row_decoder_predecode3
xpa3 a1 a0 iso_n pa3 vddp vss row_decoder_predecode3

* predecode a3 a2
xpb0 a3n a2n pb0 vddp vss row_decoder_predecode2
xpb1 a3n a2 pb1 vddp vss row_decoder_predecode2
xpb2 a3 a2n pb2 vddp vss row_decoder_predecode2
xpb3 a3 a2 pb3 vddp vss row_decoder_predecode2

* wordline drivers
xwl0 pa0 pb0 wl_en iso wl0 vddp vss row_decoder_wordline
xwl1 pa1 pb0 wl_en iso wl1 vddp vss row_decoder_wordline
xwl2 pa2 pb0 wl_en iso wl2 vddp vss row_decoder_wordline
xwl3 pa3 pb0 wl_en iso wl3 vddp vss row_decoder_wordline
xwl4 pa0 pb1 wl_en iso wl4 vddp vss row_decoder_wordline
xwl5 pa1 pb1 wl_en iso wl5 vddp vss row_decoder_wordline
xwl6 pa2 pb1 wl_en iso wl6 vddp vss row_decoder_wordline
xwl7 pa3 pb1 wl_en iso wl7 vddp vss row_decoder_wordline
xwl8 pa0 pb2 wl_en iso wl8 vddp vss row_decoder_wordline
xwl9 pa1 pb2 wl_en iso wl9 vddp vss row_decoder_wordline
xwl10 pa2 pb2 wl_en iso wl10 vddp vss row_decoder_wordline
xwl11 pa3 pb2 wl_en iso wl11 vddp vss row_decoder_wordline
xwl12 pa0 pb3 wl_en iso wl12 vddp vss row_decoder_wordline
xwl13 pa1 pb3 wl_en iso wl13 vddp vss row_decoder_wordline
xwl14 pa2 pb3 wl_en iso wl14 vddp vss row_decoder_wordline
xwl15 pa3 pb3 wl_en iso wl15 vddp vss row_decoder_wordline
.ends

.subckt row_decoder_predecode3 a b c y vddp vss
* only the deselect edge, not timed
xmp1 yb a vddp vddp sg13_lv_pmos w=0.45u l=0.13u
* as xmp1
xmp2 yb b vddp vddp sg13_lv_pmos w=0.45u l=0.13u
* as xmp1
xmp3 yb c vddp vddp sg13_lv_pmos w=0.45u l=0.13u
* stack of three, 3x for a unit pull-down
xmn1 yb a n1 vss sg13_lv_nmos w=0.9u l=0.13u
* as xmn1
xmn2 n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u
* as xmn1, iso_n at the foot since it is static
xmn3 n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
* drives four wordline nands (about 12 fF)
xmpo y yb vddp vddp sg13_lv_pmos w=1.2u l=0.13u
* half the pmos
xmno y yb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt row_decoder_predecode2 a b y vddp vss
* only the deselect edge, not timed
xmp1 yb a vddp vddp sg13_lv_pmos w=0.45u l=0.13u
* as xmp1
xmp2 yb b vddp vddp sg13_lv_pmos w=0.45u l=0.13u
* stack of two, 2x for a unit pull-down
xmn1 yb a n1 vss sg13_lv_nmos w=0.6u l=0.13u
* as xmn1
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u
* drives four wordline nands (about 12 fF)
xmpo y yb vddp vddp sg13_lv_pmos w=1.2u l=0.13u
* half the pmos
xmno y yb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt row_decoder_wordline pa pb wl_en iso wl vddp vss
* wl_en ends the wordline, 1u for a fall under 0.25 ns at ss
xmp1 wlb wl_en vddp vddp sg13_lv_pmos w=1u l=0.13u
* address deselect has the whole low phase
xmp2 wlb pa vddp vddp sg13_lv_pmos w=0.6u l=0.13u
* as xmp2
xmp3 wlb pb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
* wl_en at the top of the stack, the late input
xmn1 wlb wl_en n1 vss sg13_lv_nmos w=1.2u l=0.13u
* stack of three into about 12 fF of driver gate
xmn2 n1 pa n2 vss sg13_lv_nmos w=1.2u l=0.13u
* as xmn2
xmn3 n2 pb vss vss sg13_lv_nmos w=1.2u l=0.13u
* 32 access gates and 8 fF of wire, about 30 fF
xmpd wl wlb vddp vddp sg13_lv_pmos w=4u l=0.13u
* wordline fall ends the read before sae resolves
xmnd wl wlb vss vss sg13_lv_nmos w=2u l=0.13u
* holds the wordline low with vddp collapsed, only leakage to sink
xmnc wl iso vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
