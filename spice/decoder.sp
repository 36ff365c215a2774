.subckt decoder a0 a1 a2 a3 wl_arm wl_en rfp rfa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4
+ rfb5 rfb6 rfb7 rfb8 rfb9 rfb10 rfb11 rfb12 rfb13 rfb14 rfb15 vdd vss

* predecode
xlow a1 a0 pl0 pl1 pl2 pl3 vdd vss predecoder
xhigh a3 a2 ph0 ph1 ph2 ph3 vdd vss predecoder

* row r = 4 h + l
xrow0 pl0 ph0 wl_arm wl_en rfp rfa wl0 wlb0 rf0 rfb0 vdd vss row_driver
xrow1 pl1 ph0 wl_arm wl_en rfp rfa wl1 wlb1 rf1 rfb1 vdd vss row_driver
xrow2 pl2 ph0 wl_arm wl_en rfp rfa wl2 wlb2 rf2 rfb2 vdd vss row_driver
xrow3 pl3 ph0 wl_arm wl_en rfp rfa wl3 wlb3 rf3 rfb3 vdd vss row_driver
xrow4 pl0 ph1 wl_arm wl_en rfp rfa wl4 wlb4 rf4 rfb4 vdd vss row_driver
xrow5 pl1 ph1 wl_arm wl_en rfp rfa wl5 wlb5 rf5 rfb5 vdd vss row_driver
xrow6 pl2 ph1 wl_arm wl_en rfp rfa wl6 wlb6 rf6 rfb6 vdd vss row_driver
xrow7 pl3 ph1 wl_arm wl_en rfp rfa wl7 wlb7 rf7 rfb7 vdd vss row_driver
xrow8 pl0 ph2 wl_arm wl_en rfp rfa wl8 wlb8 rf8 rfb8 vdd vss row_driver
xrow9 pl1 ph2 wl_arm wl_en rfp rfa wl9 wlb9 rf9 rfb9 vdd vss row_driver
xrow10 pl2 ph2 wl_arm wl_en rfp rfa wl10 wlb10 rf10 rfb10 vdd vss row_driver
xrow11 pl3 ph2 wl_arm wl_en rfp rfa wl11 wlb11 rf11 rfb11 vdd vss row_driver
xrow12 pl0 ph3 wl_arm wl_en rfp rfa wl12 wlb12 rf12 rfb12 vdd vss row_driver
xrow13 pl1 ph3 wl_arm wl_en rfp rfa wl13 wlb13 rf13 rfb13 vdd vss row_driver
xrow14 pl2 ph3 wl_arm wl_en rfp rfa wl14 wlb14 rf14 rfb14 vdd vss row_driver
xrow15 pl3 ph3 wl_arm wl_en rfp rfa wl15 wlb15 rf15 rfb15 vdd vss row_driver

* lines along the row drivers
xwire_pl0 pl0 vss decoder_wire
xwire_pl1 pl1 vss decoder_wire
xwire_pl2 pl2 vss decoder_wire
xwire_pl3 pl3 vss decoder_wire
xwire_ph0 ph0 vss decoder_wire
xwire_ph1 ph1 vss decoder_wire
xwire_ph2 ph2 vss decoder_wire
xwire_ph3 ph3 vss decoder_wire
xwire_wl_arm wl_arm vss decoder_wire
xwire_wl_en wl_en vss decoder_wire
xwire_rfp rfp vss decoder_wire
xwire_rfa rfa vss decoder_wire
.ends
