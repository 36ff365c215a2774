.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10 rfb11 rfb12 rfb13 rfb14 rfb15
+ pre_n wen se din dout vdd vss

* cells, row 0 nearest the periphery
Xcell0 bl blb wl0 wlb0 rf0 rfb0 wcb vdd vss cell13t
Xcell1 bl blb wl1 wlb1 rf1 rfb1 wcb vdd vss cell13t
Xcell2 bl blb wl2 wlb2 rf2 rfb2 wcb vdd vss cell13t
Xcell3 bl blb wl3 wlb3 rf3 rfb3 wcb vdd vss cell13t
Xcell4 bl blb wl4 wlb4 rf4 rfb4 wcb vdd vss cell13t
Xcell5 bl blb wl5 wlb5 rf5 rfb5 wcb vdd vss cell13t
Xcell6 bl blb wl6 wlb6 rf6 rfb6 wcb vdd vss cell13t
Xcell7 bl blb wl7 wlb7 rf7 rfb7 wcb vdd vss cell13t
Xcell8 bl blb wl8 wlb8 rf8 rfb8 wcb vdd vss cell13t
Xcell9 bl blb wl9 wlb9 rf9 rfb9 wcb vdd vss cell13t
Xcell10 bl blb wl10 wlb10 rf10 rfb10 wcb vdd vss cell13t
Xcell11 bl blb wl11 wlb11 rf11 rfb11 wcb vdd vss cell13t
Xcell12 bl blb wl12 wlb12 rf12 rfb12 wcb vdd vss cell13t
Xcell13 bl blb wl13 wlb13 rf13 rfb13 wcb vdd vss cell13t
Xcell14 bl blb wl14 wlb14 rf14 rfb14 wcb vdd vss cell13t
Xcell15 bl blb wl15 wlb15 rf15 rfb15 wcb vdd vss cell13t

* periphery
Xprecharge pre_n bl blb vdd precharge
Xwrite din wen bl blb wcb vdd vss write_driver
Xsense se bl blb dout vdd vss sense_amplifier

* wiring
Xwire bl blb vss bitline_wire
Xwcb_wire wcb vss wcb_wire
.ends column

* rows 14 and 15 real, the other 14 cells as bitline load devices
.subckt column_edge wl14 wlb14 rf14 rfb14 wl15 wlb15 rf15 rfb15 pre_n wen se din dout vdd vss

Xcell14 bl blb wl14 wlb14 rf14 rfb14 wcb vdd vss cell13t
Xcell15 bl blb wl15 wlb15 rf15 rfb15 wcb vdd vss cell13t
Xload bl blb wcb vdd vss bitline_load
Xload_wire bl blb wcb vss bitline_cells cells=14

Xprecharge pre_n bl blb vdd precharge
Xwrite din wen bl blb wcb vdd vss write_driver
Xsense se bl blb dout vdd vss sense_amplifier

Xwire bl blb vss bitline_wire
Xwcb_wire wcb vss wcb_wire
.ends column_edge
