* two by two tile of cell13t as layout/tile.tcl draws it: columns 0 and 1 share the rows,
* rows 0 and 1 share the columns
.subckt cell13t_tile bl0 blb0 bl1 blb1 wcb0 wcb1 wl0 wlb0 rf0 rfb0 wl1 wlb1 rf1 rfb1 vdd vss
Xc00 bl0 blb0 wl0 wlb0 rf0 rfb0 wcb0 vdd vss cell13t
Xc10 bl1 blb1 wl0 wlb0 rf0 rfb0 wcb1 vdd vss cell13t
Xc01 bl0 blb0 wl1 wlb1 rf1 rfb1 wcb0 vdd vss cell13t
Xc11 bl1 blb1 wl1 wlb1 rf1 rfb1 wcb1 vdd vss cell13t
.ends
