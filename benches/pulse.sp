pulse: refresh and access pulses, boosted rf and rfb, refresh energy and row driver leakage

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/phase_buffers.sp

* supplies: vsrc feeds the stimulus buffers, vrow and vidle the two measured row drivers
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
vrow vdd_row 0 {vdd}
vidle vdd_idle 0 {vdd}

* tick at 5 ns for the refresh, then a read and a write on row 15
* rs at 30 ns (tick 1 of the read), wl_en from 35 to 50 ns, rs again at 50 ns (tick 5, write)
vtick tick_in 0 pwl(0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0)
vrs rs_in 0 pwl(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
vwl_en wl_en_in 0 pwl(0 0 35n 0 35.1n {vdd} 50n {vdd} 50.1n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbuf_tick tick tick_in src 0 sg13g2_buf_1
xbuf_rs rs_q rs_in src 0 sg13g2_buf_1
xbuf_wl_en wl_en_q wl_en_in src 0 sg13g2_buf_1
xbuf_sel sel high_in src 0 sg13g2_buf_2
xbuf_unsel unsel low_in src 0 sg13g2_buf_2
xbuf_high high high_in src 0 sg13g2_buf_1
xphase low_in low_in rs_q wl_en_q low_in pre_n wen rs wl_arm wl_en se vdd 0 phase_buffers

* pulse generators and the lines along the row drivers
xrefresh tick rfa vdd 0 refresh_pulse_generator
xpulse rs rfp vdd 0 pulse_generator
xwire_rfa rfa 0 decoder_wire
xwire_rfp rfp 0 decoder_wire
xwire_wl_arm wl_arm 0 decoder_wire
xwire_wl_en wl_en 0 decoder_wire

* row 15 is addressed and holds a real cell, row 0 idles on its own supply
xrow15 sel sel wl_arm wl_en rfp rfa wl15 wlb15 rf15 rfb15 vdd_row 0 row_driver
xload15 wl15 wlb15 rf15 rfb15 vdd 0 wordline_load
xline15 wl15 wlb15 rf15 rfb15 0 wordline_wire
xload_wire15 wl15 wlb15 rf15 rfb15 0 wordline_cells cells=15
xcell high high wl15 wlb15 rf15 rfb15 high vdd 0 cell13t
.ic v(xcell.d)={vdd} v(xcell.db)=0 v(xcell.a1)=0 v(xcell.a2)=0 v(xcell.x)=0 v(xcell.n9)=0

xrow0 unsel unsel wl_arm wl_en rfp rfa wl0 wlb0 rf0 rfb0 vdd_idle 0 row_driver
xload0 wl0 wlb0 rf0 rfb0 vdd 0 wordline_load
xline0 wl0 wlb0 rf0 rfb0 0 wordline_wire
xload_wire0 wl0 wlb0 rf0 rfb0 0 wordline_cells cells=15

xrow1 unsel unsel wl_arm wl_en rfp rfa wl1 wlb1 rf1 rfb1 vdd 0 row_driver
xload1 wl1 wlb1 rf1 rfb1 vdd 0 wordline_load
xline1 wl1 wlb1 rf1 rfb1 0 wordline_wire
xload_wire1 wl1 wlb1 rf1 rfb1 0 wordline_cells cells=15
xrow2 unsel unsel wl_arm wl_en rfp rfa wl2 wlb2 rf2 rfb2 vdd 0 row_driver
xload2 wl2 wlb2 rf2 rfb2 vdd 0 wordline_load
xline2 wl2 wlb2 rf2 rfb2 0 wordline_wire
xload_wire2 wl2 wlb2 rf2 rfb2 0 wordline_cells cells=15
xrow3 unsel unsel wl_arm wl_en rfp rfa wl3 wlb3 rf3 rfb3 vdd 0 row_driver
xload3 wl3 wlb3 rf3 rfb3 vdd 0 wordline_load
xline3 wl3 wlb3 rf3 rfb3 0 wordline_wire
xload_wire3 wl3 wlb3 rf3 rfb3 0 wordline_cells cells=15
xrow4 unsel unsel wl_arm wl_en rfp rfa wl4 wlb4 rf4 rfb4 vdd 0 row_driver
xload4 wl4 wlb4 rf4 rfb4 vdd 0 wordline_load
xline4 wl4 wlb4 rf4 rfb4 0 wordline_wire
xload_wire4 wl4 wlb4 rf4 rfb4 0 wordline_cells cells=15
xrow5 unsel unsel wl_arm wl_en rfp rfa wl5 wlb5 rf5 rfb5 vdd 0 row_driver
xload5 wl5 wlb5 rf5 rfb5 vdd 0 wordline_load
xline5 wl5 wlb5 rf5 rfb5 0 wordline_wire
xload_wire5 wl5 wlb5 rf5 rfb5 0 wordline_cells cells=15
xrow6 unsel unsel wl_arm wl_en rfp rfa wl6 wlb6 rf6 rfb6 vdd 0 row_driver
xload6 wl6 wlb6 rf6 rfb6 vdd 0 wordline_load
xline6 wl6 wlb6 rf6 rfb6 0 wordline_wire
xload_wire6 wl6 wlb6 rf6 rfb6 0 wordline_cells cells=15
xrow7 unsel unsel wl_arm wl_en rfp rfa wl7 wlb7 rf7 rfb7 vdd 0 row_driver
xload7 wl7 wlb7 rf7 rfb7 vdd 0 wordline_load
xline7 wl7 wlb7 rf7 rfb7 0 wordline_wire
xload_wire7 wl7 wlb7 rf7 rfb7 0 wordline_cells cells=15
xrow8 unsel unsel wl_arm wl_en rfp rfa wl8 wlb8 rf8 rfb8 vdd 0 row_driver
xload8 wl8 wlb8 rf8 rfb8 vdd 0 wordline_load
xline8 wl8 wlb8 rf8 rfb8 0 wordline_wire
xload_wire8 wl8 wlb8 rf8 rfb8 0 wordline_cells cells=15
xrow9 unsel unsel wl_arm wl_en rfp rfa wl9 wlb9 rf9 rfb9 vdd 0 row_driver
xload9 wl9 wlb9 rf9 rfb9 vdd 0 wordline_load
xline9 wl9 wlb9 rf9 rfb9 0 wordline_wire
xload_wire9 wl9 wlb9 rf9 rfb9 0 wordline_cells cells=15
xrow10 unsel unsel wl_arm wl_en rfp rfa wl10 wlb10 rf10 rfb10 vdd 0 row_driver
xload10 wl10 wlb10 rf10 rfb10 vdd 0 wordline_load
xline10 wl10 wlb10 rf10 rfb10 0 wordline_wire
xload_wire10 wl10 wlb10 rf10 rfb10 0 wordline_cells cells=15
xrow11 unsel unsel wl_arm wl_en rfp rfa wl11 wlb11 rf11 rfb11 vdd 0 row_driver
xload11 wl11 wlb11 rf11 rfb11 vdd 0 wordline_load
xline11 wl11 wlb11 rf11 rfb11 0 wordline_wire
xload_wire11 wl11 wlb11 rf11 rfb11 0 wordline_cells cells=15
xrow12 unsel unsel wl_arm wl_en rfp rfa wl12 wlb12 rf12 rfb12 vdd 0 row_driver
xload12 wl12 wlb12 rf12 rfb12 vdd 0 wordline_load
xline12 wl12 wlb12 rf12 rfb12 0 wordline_wire
xload_wire12 wl12 wlb12 rf12 rfb12 0 wordline_cells cells=15
xrow13 unsel unsel wl_arm wl_en rfp rfa wl13 wlb13 rf13 rfb13 vdd 0 row_driver
xload13 wl13 wlb13 rf13 rfb13 vdd 0 wordline_load
xline13 wl13 wlb13 rf13 rfb13 0 wordline_wire
xload_wire13 wl13 wlb13 rf13 rfb13 0 wordline_cells cells=15
xrow14 unsel unsel wl_arm wl_en rfp rfa wl14 wlb14 rf14 rfb14 vdd 0 row_driver
xload14 wl14 wlb14 rf14 rfb14 vdd 0 wordline_load
xline14 wl14 wlb14 rf14 rfb14 0 wordline_wire
xload_wire14 wl14 wlb14 rf14 rfb14 0 wordline_cells cells=15

.save i(vdd) i(vrow) i(vidle) v(tick) v(rfa) v(rfp) v(wl15) v(rf15) v(rfb15) v(rf0) v(rfb0)
.save v(xrow15.g_up) v(xrow15.en) v(xrow15.r) v(xrow15.r_n) v(xrow15.n1) v(xrow15.n1_s) v(xrow15.n3)
.save v(xrow15.g_dn) v(xrow15.en_n) v(xrow15.en_d) v(xrow15.kb)
.save v(xcell.db) v(xcell.a1) v(xcell.a2)

* a 20 ps step limit in place of the 5 ps that .tran 5p implies gave the same widths within 5 ps and levels
* within 3 mV at tt in a quarter of the CPU time
.tran 5p 90n 0 20p

* widths at vdd/2
.meas tran rfa_width trig v(rfa) val='vdd/2' rise=1 targ v(rfa) val='vdd/2' fall=1
.meas tran rfp_width trig v(rfp) val='vdd/2' rise=1 targ v(rfp) val='vdd/2' fall=1
.meas tran rfa_width_ns param='rfa_width * 1e9'
.meas tran rfp_width_ns param='rfp_width * 1e9'
.meas tran rf_width trig v(rf0) val='vdd/2' rise=1 targ v(rf0) val='vdd/2' fall=1
.meas tran rf_width_ns param='rf_width * 1e9'

* boosted levels of the refresh pulse and of the read refresh on row 15
.meas tran rf_high_a max v(rf0) from=4n to=20n
.meas tran rfb_low_a min v(rfb0) from=4n to=20n
.meas tran rf_high_p max v(rf15) from=29n to=45n
.meas tran rfb_low_p min v(rfb15) from=29n to=45n
.meas tran rf_high_v param='max(rf_high_a, rf_high_p)'
.meas tran rfb_low_v param='min(rfb_low_a, rfb_low_p)'
.meas tran rf_boost_v param='rf_high_v - vdd'
.meas tran rfb_boost_v param='-rfb_low_v'
.meas tran boost_v param='max(rf_boost_v, rfb_boost_v)'
.meas tran rf_floor_v min v(rf0) from=4n to=90n
.meas tran rfb_ceiling_v max v(rfb0) from=4n to=90n

* rfp refreshes the selected row alone
.meas tran rf0_access_peak max v(rf0) from=29n to=45n

* read: rf falls before wl rises; write: the refresh of tick 5 ends before tick 7 at 60 ns
.meas tran rf_end trig v(rf15) val='vdd/2' fall=1 td=29n targ v(wl15) val='vdd/2' rise=1 td=29n
.meas tran rfp_to_wl_ns param='rf_end * 1e9'
.meas tran write_rf_end when v(rf15)='vdd/2' fall=1 td=50.5n
.meas tran write_rf_margin_ns param='(60n - write_rf_end) * 1e9'

* gate stress of the boosted devices, of M5 and M8 of the cell and of the line loads; M83 sits
* between n3 and g_up as M52 does, so stress_m52 covers it
.meas tran stress_m50 max par('max(max(abs(v(xrow15.g_up)-v(rf15)), abs(v(xrow15.g_up)-v(xrow15.en))), abs(v(xrow15.g_up)-v(vdd_row)))') from=0 to=90n
.meas tran stress_m51 max par('abs(v(xrow15.r)-v(rf15))') from=0 to=90n
.meas tran stress_m52 max par('max(abs(v(xrow15.n3)-v(rf15)), abs(v(xrow15.n3)-v(xrow15.g_up)))') from=0 to=90n
.meas tran stress_m53 max par('abs(v(xrow15.r)-v(xrow15.g_up))') from=0 to=90n
.meas tran stress_m31 max par('max(abs(v(rf15)-v(xrow15.n1)), abs(v(rf15)-v(vdd_row)))') from=0 to=90n
.meas tran stress_m32 max par('max(max(abs(v(rf15)-v(xrow15.n1)), abs(v(rf15)-v(xrow15.n1_s))), abs(v(rf15)))') from=0 to=90n
.meas tran stress_m54 max par('max(abs(v(xrow15.r_n)-v(rfb15)), abs(v(xrow15.r_n)-v(vdd_row)))') from=0 to=90n
.meas tran stress_m55 max par('max(max(abs(v(xrow15.g_dn)-v(rfb15)), abs(v(xrow15.g_dn)-v(xrow15.en_n))), abs(v(xrow15.g_dn)))') from=0 to=90n
.meas tran stress_m56 max par('max(abs(v(xrow15.r_n)-v(xrow15.g_dn)), abs(v(xrow15.r_n)-v(vdd_row)))') from=0 to=90n
.meas tran stress_m57 max par('max(max(abs(v(xrow15.en_d)-v(xrow15.g_dn)), abs(v(xrow15.en_d)-v(rfb15))), abs(v(xrow15.en_d)))') from=0 to=90n
.meas tran stress_cell_m8 max par('max(max(abs(v(rf15)-v(xcell.db)), abs(v(rf15)-v(xcell.a2))), abs(v(rf15)))') from=0 to=90n
.meas tran stress_cell_m5 max par('max(max(abs(v(rfb15)-v(xcell.db)), abs(v(rfb15)-v(xcell.a1))), abs(v(rfb15)-v(vdd)))') from=0 to=90n
.meas tran gate_stress_v param='max(max(max(max(stress_m50, stress_m51), max(stress_m52, stress_m53)), max(max(stress_m31, stress_m32), max(stress_m54, stress_m55))), max(max(stress_m56, stress_m57), max(stress_cell_m8, stress_cell_m5)))'

* supply charge of the refresh pulse above the idle current
.meas tran q_pulse integ par('-(i(vdd) + i(vrow) + i(vidle))') from=4n to=24n
.meas tran i_idle avg par('-(i(vdd) + i(vrow) + i(vidle))') from=70n to=90n
.meas tran refresh_energy_pj param='(q_pulse - i_idle * 20n) * vdd * 1e12'
.meas tran q_row integ par('-i(vidle)') from=4n to=24n
.meas tran i_row_idle avg par('-i(vidle)') from=70n to=90n
.meas tran row_refresh_charge_fc param='(q_row - i_row_idle * 20n) * 1e15'

* idle row drivers: row 15 addressed, row 0 not
.meas tran i_row avg i(vrow) from=70n to=90n
.meas tran i_idle_row avg i(vidle) from=70n to=90n
.meas tran row_addressed_leak_na param='-i_row * 1e9'
.meas tran row_idle_leak_na param='-i_idle_row * 1e9'
.meas tran row_leak_na param='max(row_addressed_leak_na, row_idle_leak_na)'

.end
