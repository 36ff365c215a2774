refresh: partial refresh by one rfa pulse, and the overdrive of M10 and M11 between timer ticks

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp

.param interval=50u
.csparam hold={interval}
.csparam tstop={7*interval + 2u}
.csparam quiet={interval/250}

vdd vdd 0 {vdd}
vsrc src 0 {vdd}

* ticks 1 to 7 at one interval each, tick 8 one microsecond after tick 7
vtick tick_in 0 pwl(0 0
+ {1*interval} 0 {1*interval+200p} {vdd} {1*interval+3n} {vdd} {1*interval+3.2n} 0
+ {2*interval} 0 {2*interval+200p} {vdd} {2*interval+3n} {vdd} {2*interval+3.2n} 0
+ {3*interval} 0 {3*interval+200p} {vdd} {3*interval+3n} {vdd} {3*interval+3.2n} 0
+ {4*interval} 0 {4*interval+200p} {vdd} {4*interval+3n} {vdd} {4*interval+3.2n} 0
+ {5*interval} 0 {5*interval+200p} {vdd} {5*interval+3n} {vdd} {5*interval+3.2n} 0
+ {6*interval} 0 {6*interval+200p} {vdd} {6*interval+3n} {vdd} {6*interval+3.2n} 0
+ {7*interval} 0 {7*interval+200p} {vdd} {7*interval+3n} {vdd} {7*interval+3.2n} 0
+ {7*interval+1u} 0 {7*interval+1u+200p} {vdd} {7*interval+1u+3n} {vdd} {7*interval+1u+3.2n} 0)
xbuf_tick tick tick_in src 0 sg13g2_buf_1

* idle access lines
vlow low_in 0 0
vhigh high_in 0 {vdd}
xbuf_low low low_in src 0 sg13g2_buf_4
xbuf_high high high_in src 0 sg13g2_buf_4

* db of both cells held at the wrong rail through tick 7
vforce force_in 0 pwl(0 {vdd} {7*interval-2n} {vdd} {7*interval-1.9n} 0 {7*interval+15n} 0 {7*interval+15.1n} {vdd})
xbuf_force force_n force_in src 0 sg13g2_buf_1
xforce1 xcell1.db high force_n src 0 sg13g2_ebufn_2
xforce0 xcell0.db low force_n src 0 sg13g2_ebufn_2

* refresh pulse generator and the rfa line of 16 rows
xrefresh tick rfa vdd 0 refresh_pulse_generator
* the one-shot latch closes an odd loop through its width delay, so its idle state is given
* as a starting guess (the operating point failed at fs -40 C without it)
.nodeset v(tick)=0 v(xrefresh.q)=0 v(xrefresh.q_n)={vdd} v(xrefresh.reset_n)={vdd}
xwire_rfa rfa 0 decoder_wire

* row under test: two cells, 14 cell loads and the row wire
xrow low low low low low rfa wl wlb rf rfb vdd 0 row_driver
xcell1 high high wl wlb rf rfb high vdd 0 cell13t
xcell0 high high wl wlb rf rfb high vdd 0 cell13t
xload wl wlb rf rfb vdd 0 wordline_load
xline wl wlb rf rfb 0 wordline_wire
xload_wire wl wlb rf rfb 0 wordline_cells cells=15

* fully refreshed levels at the start
.ic v(xcell1.d)={vdd} v(xcell1.db)=0 v(xcell1.a1)=0 v(xcell1.a2)=0 v(xcell1.x)=0 v(xcell1.n9)=0
.ic v(xcell0.d)=0 v(xcell0.db)={vdd} v(xcell0.a1)={vdd} v(xcell0.a2)={vdd} v(xcell0.x)={vdd-0.4} v(xcell0.n9)=0

* the other 15 rows
xrow0 low low low low low rfa wl0 wlb0 rf0 rfb0 vdd 0 row_driver
xload0 wl0 wlb0 rf0 rfb0 vdd 0 wordline_load
xline0 wl0 wlb0 rf0 rfb0 0 wordline_wire
xload_wire0 wl0 wlb0 rf0 rfb0 0 wordline_cells cells=15
xrow1 low low low low low rfa wl1 wlb1 rf1 rfb1 vdd 0 row_driver
xload1 wl1 wlb1 rf1 rfb1 vdd 0 wordline_load
xline1 wl1 wlb1 rf1 rfb1 0 wordline_wire
xload_wire1 wl1 wlb1 rf1 rfb1 0 wordline_cells cells=15
xrow2 low low low low low rfa wl2 wlb2 rf2 rfb2 vdd 0 row_driver
xload2 wl2 wlb2 rf2 rfb2 vdd 0 wordline_load
xline2 wl2 wlb2 rf2 rfb2 0 wordline_wire
xload_wire2 wl2 wlb2 rf2 rfb2 0 wordline_cells cells=15
xrow3 low low low low low rfa wl3 wlb3 rf3 rfb3 vdd 0 row_driver
xload3 wl3 wlb3 rf3 rfb3 vdd 0 wordline_load
xline3 wl3 wlb3 rf3 rfb3 0 wordline_wire
xload_wire3 wl3 wlb3 rf3 rfb3 0 wordline_cells cells=15
xrow4 low low low low low rfa wl4 wlb4 rf4 rfb4 vdd 0 row_driver
xload4 wl4 wlb4 rf4 rfb4 vdd 0 wordline_load
xline4 wl4 wlb4 rf4 rfb4 0 wordline_wire
xload_wire4 wl4 wlb4 rf4 rfb4 0 wordline_cells cells=15
xrow5 low low low low low rfa wl5 wlb5 rf5 rfb5 vdd 0 row_driver
xload5 wl5 wlb5 rf5 rfb5 vdd 0 wordline_load
xline5 wl5 wlb5 rf5 rfb5 0 wordline_wire
xload_wire5 wl5 wlb5 rf5 rfb5 0 wordline_cells cells=15
xrow6 low low low low low rfa wl6 wlb6 rf6 rfb6 vdd 0 row_driver
xload6 wl6 wlb6 rf6 rfb6 vdd 0 wordline_load
xline6 wl6 wlb6 rf6 rfb6 0 wordline_wire
xload_wire6 wl6 wlb6 rf6 rfb6 0 wordline_cells cells=15
xrow7 low low low low low rfa wl7 wlb7 rf7 rfb7 vdd 0 row_driver
xload7 wl7 wlb7 rf7 rfb7 vdd 0 wordline_load
xline7 wl7 wlb7 rf7 rfb7 0 wordline_wire
xload_wire7 wl7 wlb7 rf7 rfb7 0 wordline_cells cells=15
xrow8 low low low low low rfa wl8 wlb8 rf8 rfb8 vdd 0 row_driver
xload8 wl8 wlb8 rf8 rfb8 vdd 0 wordline_load
xline8 wl8 wlb8 rf8 rfb8 0 wordline_wire
xload_wire8 wl8 wlb8 rf8 rfb8 0 wordline_cells cells=15
xrow9 low low low low low rfa wl9 wlb9 rf9 rfb9 vdd 0 row_driver
xload9 wl9 wlb9 rf9 rfb9 vdd 0 wordline_load
xline9 wl9 wlb9 rf9 rfb9 0 wordline_wire
xload_wire9 wl9 wlb9 rf9 rfb9 0 wordline_cells cells=15
xrow10 low low low low low rfa wl10 wlb10 rf10 rfb10 vdd 0 row_driver
xload10 wl10 wlb10 rf10 rfb10 vdd 0 wordline_load
xline10 wl10 wlb10 rf10 rfb10 0 wordline_wire
xload_wire10 wl10 wlb10 rf10 rfb10 0 wordline_cells cells=15
xrow11 low low low low low rfa wl11 wlb11 rf11 rfb11 vdd 0 row_driver
xload11 wl11 wlb11 rf11 rfb11 vdd 0 wordline_load
xline11 wl11 wlb11 rf11 rfb11 0 wordline_wire
xload_wire11 wl11 wlb11 rf11 rfb11 0 wordline_cells cells=15
xrow12 low low low low low rfa wl12 wlb12 rf12 rfb12 vdd 0 row_driver
xload12 wl12 wlb12 rf12 rfb12 vdd 0 wordline_load
xline12 wl12 wlb12 rf12 rfb12 0 wordline_wire
xload_wire12 wl12 wlb12 rf12 rfb12 0 wordline_cells cells=15
xrow13 low low low low low rfa wl13 wlb13 rf13 rfb13 vdd 0 row_driver
xload13 wl13 wlb13 rf13 rfb13 vdd 0 wordline_load
xline13 wl13 wlb13 rf13 rfb13 0 wordline_wire
xload_wire13 wl13 wlb13 rf13 rfb13 0 wordline_cells cells=15
xrow14 low low low low low rfa wl14 wlb14 rf14 rfb14 vdd 0 row_driver
xload14 wl14 wlb14 rf14 rfb14 vdd 0 wordline_load
xline14 wl14 wlb14 rf14 rfb14 0 wordline_wire
xload_wire14 wl14 wlb14 rf14 rfb14 0 wordline_cells cells=15

* threshold references, sizes of M10 and M11, 100 nA x W/L at 50 mV
* The gates are ramped in the quiet first interval, because a DC sweep of the whole
* deck does not converge at fs -40 C.
xref11 dref11 gref11 0 0 sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
vdref11 dref11 0 0.05
vgref11 gref11 0 pwl(0 0.1 {interval/2} 0.8)
xref10 dref10 gref10 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vdref10 dref10 vdd -0.05
vgref10 gref10 vdd pwl(0 -0.1 {interval/2} -0.8)

.control

* long quiet holds, the ticks are breakpoints
save v(xcell1.a1) v(xcell1.a2) v(xcell1.d) v(xcell1.n9) v(xcell0.a1) v(xcell0.a2) v(xcell0.d) v(xcell0.n9) v(rf) v(rfb) v(vdd) v(gref11) v(gref10) i(vdref11) i(vdref10)
tran 20p $&tstop 0 $&quiet

let t5 = 5 * $&hold + 20n
let t6 = 6 * $&hold
let t7 = 7 * $&hold
let t7p = t7 + 14n
let t8 = t7 + 1u
let tend = t7 + 1.9u
meas tran vdd_v find v(vdd) at=$&t6
meas tran m11_vth_v find v(gref11) when i(vdref11)=-166.7n
meas tran gate10_ref_v find v(gref10) when i(vdref10)=200n
let m10_vth_v = vdd_v - gate10_ref_v
meas tran a1_bottom_v max v(xcell1.a1) from=$&t5 to=$&t6
meas tran a2_bottom_v min v(xcell0.a2) from=$&t5 to=$&t6
meas tran a1_top_v min v(xcell1.a1) from=$&t5 to=$&t6
meas tran a2_top_v max v(xcell0.a2) from=$&t5 to=$&t6
let gate10_v = v(vdd) - v(xcell1.a1)
meas tran m10_od_min min gate10_v from=$&t5 to=$&t6
let gate11_v = v(xcell0.a2) - v(xcell0.n9)
meas tran m11_od_min min gate11_v from=$&t5 to=$&t6
let m10_overdrive_v = m10_od_min - m10_vth_v
let m11_overdrive_v = m11_od_min - m11_vth_v

meas tran partial_a1_v find v(xcell1.a1) at=$&t7p
meas tran partial_a2_v find v(xcell0.a2) at=$&t7p
meas tran partial_n9_v find v(xcell0.n9) at=$&t7p
let m10_restore_margin_v = vdd_v - m10_vth_v - partial_a1_v
let m11_restore_margin_v = partial_a2_v - partial_n9_v - m11_vth_v

meas tran d1_end find v(xcell1.d) at=$&tend
meas tran d0_end find v(xcell0.d) at=$&tend
let repair_errors = (d1_end lt vdd_v / 2) + (d0_end gt vdd_v / 2)
print m10_vth_v m11_vth_v m10_overdrive_v m11_overdrive_v m10_restore_margin_v m11_restore_margin_v repair_errors
.endc

.end
