.subckt kouretainram clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep rst_n ready vdd vss

* sequencer, shell on vdd and core on its own rail
* The shell's iso gate drives the 16 sense amplifiers, wordline clamps and dout clamps
* itself. iso moves only at mode changes, a cycle ahead of any access, and the buf_4
* that drove it before leaked about 24 nA in sleep at ff.
xsequencer clk rst_n sleep soft_n main_n iso ready clk_gated vdd vss sequencer

* rails
xheader vdd vddp vdda vssa soft_n main_n vss power_header

* registers, timing and decode
xcontrol clk_gated ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 pre_n wl_en wen sae soft_n vddp vdd vss control
xdecoder ra0 ra1 ra2 ra3 wl_en iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss row_decoder

* array, one column a data bit
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd0 sae iso dout0 vddp vdda vssa vss column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd1 sae iso dout1 vddp vdda vssa vss column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd2 sae iso dout2 vddp vdda vssa vss column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd3 sae iso dout3 vddp vdda vssa vss column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd4 sae iso dout4 vddp vdda vssa vss column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd5 sae iso dout5 vddp vdda vssa vss column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd6 sae iso dout6 vddp vdda vssa vss column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd7 sae iso dout7 vddp vdda vssa vss column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd8 sae iso dout8 vddp vdda vssa vss column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd9 sae iso dout9 vddp vdda vssa vss column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd10 sae iso dout10 vddp vdda vssa vss column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd11 sae iso dout11 vddp vdda vssa vss column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd12 sae iso dout12 vddp vdda vssa vss column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd13 sae iso dout13 vddp vdda vssa vss column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd14 sae iso dout14 vddp vdda vssa vss column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen wd15 sae iso dout15 vddp vdda vssa vss column

* dout clamps: hold each pin low while vddp is off and the column drivers float
xclamp0 dout0 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp1 dout1 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp2 dout2 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp3 dout3 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp4 dout4 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp5 dout5 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp6 dout6 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp7 dout7 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp8 dout8 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp9 dout9 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp10 dout10 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp11 dout11 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp12 dout12 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp13 dout13 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp14 dout14 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xclamp15 dout15 iso vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire loads
xwire_wl0 wl0 vss wire_wordline
xwire_wl1 wl1 vss wire_wordline
xwire_wl2 wl2 vss wire_wordline
xwire_wl3 wl3 vss wire_wordline
xwire_wl4 wl4 vss wire_wordline
xwire_wl5 wl5 vss wire_wordline
xwire_wl6 wl6 vss wire_wordline
xwire_wl7 wl7 vss wire_wordline
xwire_wl8 wl8 vss wire_wordline
xwire_wl9 wl9 vss wire_wordline
xwire_wl10 wl10 vss wire_wordline
xwire_wl11 wl11 vss wire_wordline
xwire_wl12 wl12 vss wire_wordline
xwire_wl13 wl13 vss wire_wordline
xwire_wl14 wl14 vss wire_wordline
xwire_wl15 wl15 vss wire_wordline
xwire_pre_n pre_n vss wire_rowline
xwire_wen wen vss wire_rowline
xwire_sae sae vss wire_rowline
xwire_iso iso vss wire_rowline
xwire_clk clk vss wire_pin
xwire_ce ce vss wire_pin
xwire_we we vss wire_pin
xwire_addr0 addr0 vss wire_pin
xwire_addr1 addr1 vss wire_pin
xwire_addr2 addr2 vss wire_pin
xwire_addr3 addr3 vss wire_pin
xwire_din0 din0 vss wire_pin
xwire_din1 din1 vss wire_pin
xwire_din2 din2 vss wire_pin
xwire_din3 din3 vss wire_pin
xwire_din4 din4 vss wire_pin
xwire_din5 din5 vss wire_pin
xwire_din6 din6 vss wire_pin
xwire_din7 din7 vss wire_pin
xwire_din8 din8 vss wire_pin
xwire_din9 din9 vss wire_pin
xwire_din10 din10 vss wire_pin
xwire_din11 din11 vss wire_pin
xwire_din12 din12 vss wire_pin
xwire_din13 din13 vss wire_pin
xwire_din14 din14 vss wire_pin
xwire_din15 din15 vss wire_pin
xwire_sleep sleep vss wire_pin
xwire_rst_n rst_n vss wire_pin
xwire_ready ready vss wire_pin
xwire_dout0 dout0 vss wire_pin
xwire_dout1 dout1 vss wire_pin
xwire_dout2 dout2 vss wire_pin
xwire_dout3 dout3 vss wire_pin
xwire_dout4 dout4 vss wire_pin
xwire_dout5 dout5 vss wire_pin
xwire_dout6 dout6 vss wire_pin
xwire_dout7 dout7 vss wire_pin
xwire_dout8 dout8 vss wire_pin
xwire_dout9 dout9 vss wire_pin
xwire_dout10 dout10 vss wire_pin
xwire_dout11 dout11 vss wire_pin
xwire_dout12 dout12 vss wire_pin
xwire_dout13 dout13 vss wire_pin
xwire_dout14 dout14 vss wire_pin
xwire_dout15 dout15 vss wire_pin
xwire_clk_gated clk_gated vss wire_local
xwire_ra0 ra0 vss wire_local
xwire_ra1 ra1 vss wire_local
xwire_ra2 ra2 vss wire_local
xwire_ra3 ra3 vss wire_local
xwire_wl_en wl_en vss wire_local
xwire_wd0 wd0 vss wire_local
xwire_wd1 wd1 vss wire_local
xwire_wd2 wd2 vss wire_local
xwire_wd3 wd3 vss wire_local
xwire_wd4 wd4 vss wire_local
xwire_wd5 wd5 vss wire_local
xwire_wd6 wd6 vss wire_local
xwire_wd7 wd7 vss wire_local
xwire_wd8 wd8 vss wire_local
xwire_wd9 wd9 vss wire_local
xwire_wd10 wd10 vss wire_local
xwire_wd11 wd11 vss wire_local
xwire_wd12 wd12 vss wire_local
xwire_wd13 wd13 vss wire_local
xwire_wd14 wd14 vss wire_local
xwire_wd15 wd15 vss wire_local
.ends
