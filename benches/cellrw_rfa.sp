cellrw_rfa: reads of the critical cells that a refresh pulse meets, the tick swept across the wordline edge

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/phase_buffers.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* tick lead before the wordline clock edge of the first read, and its growth from read to read
.param lead_first=2.5n lead_step=0.25n

* accesses 40 ns apart from 10 ns: write word 15, write word 14, then reads of 15 and 14 in turn,
* so that every read moves dout. Column a holds 1 in word 15 and 0 in word 14, column b the inverse.
Vpre pre_n_source 0 PULSE(0 {vdd} 15n 100p 100p 19.9n 40n)
Vwl_en wl_en_source 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 40n)
Vwen wen_source 0 PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 59.95n 0 60.05n {vdd}
+ 69.95n {vdd} 70.05n 0)
* rs in ticks 5 and 6 of each write and ticks 1 to 4 of each read
Vrs rs_source 0 PWL(0 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0 74.95n 0 75.05n {vdd}
+ 84.95n {vdd} 85.05n 0 94.95n 0 95.05n {vdd} 114.95n {vdd} 115.05n 0 134.95n 0) r=94.95n
Vse se_source 0 PULSE(0 {vdd} 105n 100p 100p 9.9n 40n)
Vdin_a din_a_source 0 PWL(0 {vdd} 49.95n {vdd} 50.05n 0)
Vdin_b din_b_source 0 PWL(0 0 49.95n 0 50.05n {vdd})
Vpl15 pl15_source 0 PULSE(0 {vdd} 10n 100p 100p 39.9n 80n)
Vpl14 pl14_source 0 PULSE(0 {vdd} 50n 100p 100p 39.9n 80n)

* one tick in each read, each lead_step earlier against its wordline clock edge than the last
Vtick tick_source 0 PULSE(0 {vdd} {100n - lead_first} 100p 100p 2n {40n - lead_step})

* the macro's phase buffers, so a read has its short wordline pulse
Xphase pre_n_source wen_source rs_source wl_en_source se_source pre_n wen rs wl_arm wl_en se vdd vss phase_buffers
Xphase_wire pre_n wen se vss phase_wire
Xwl_arm_wire wl_arm vss decoder_wire
Xwl_en_wire wl_en vss decoder_wire
Xpulse rs rfp vdd vss pulse_generator
Xrfp_wire rfp vss decoder_wire
Xbuffer_tick tick tick_source vdd vss sg13g2_buf_1
Xrefresh tick rfa vdd vss refresh_pulse_generator
Xrfa_wire rfa vss decoder_wire
Xbuffer_pl15 pl15 pl15_source vdd vss sg13g2_buf_2
Xbuffer_pl14 pl14 pl14_source vdd vss sg13g2_buf_2
Xpl15_wire pl15 vss decoder_wire
Xpl14_wire pl14 vss decoder_wire
Xbuffer_din_a din_a din_a_source vdd vss sg13g2_buf_1
Xbuffer_din_b din_b din_b_source vdd vss sg13g2_buf_1

* rows 15 and 14, each with two drawn columns and 14 columns of load devices
Xrow15 pl15 vdd wl_arm wl_en rfp rfa wl15 wlb15 rf15 rfb15 vdd vss row_driver
Xrow15_load wl15 wlb15 rf15 rfb15 vdd vss wordline_load cells=14
Xrow15_wire wl15 wlb15 rf15 rfb15 vss wordline_wire
Xrow15_cells wl15 wlb15 rf15 rfb15 vss wordline_cells cells=14
Xrow14 pl14 vdd wl_arm wl_en rfp rfa wl14 wlb14 rf14 rfb14 vdd vss row_driver
Xrow14_load wl14 wlb14 rf14 rfb14 vdd vss wordline_load cells=14
Xrow14_wire wl14 wlb14 rf14 rfb14 vss wordline_wire
Xrow14_cells wl14 wlb14 rf14 rfb14 vss wordline_cells cells=14

Xcolumn_a wl14 wlb14 rf14 rfb14 wl15 wlb15 rf15 rfb15 pre_n wen se din_a dout_a vdd vss column_edge
Xcolumn_b wl14 wlb14 rf14 rfb14 wl15 wlb15 rf15 rfb15 pre_n wen se din_b dout_b vdd vss column_edge
Cdout_a dout_a vss 10f
Cdout_b dout_b vss 10f

* Every cell starts holding 0 at the levels that cellrw starts from, so that each write of 1 flips
* its cell. dout a starts low and dout b high, so the first read moves both.
.ic v(xcolumn_a.xcell15.d)=0 v(xcolumn_a.xcell15.db)={vdd} v(xcolumn_a.xcell15.a1)={vdd} v(xcolumn_a.xcell15.a2)={vdd}
.ic v(xcolumn_a.xcell14.d)=0 v(xcolumn_a.xcell14.db)={vdd} v(xcolumn_a.xcell14.a1)={vdd} v(xcolumn_a.xcell14.a2)={vdd}
.ic v(xcolumn_b.xcell15.d)=0 v(xcolumn_b.xcell15.db)={vdd} v(xcolumn_b.xcell15.a1)={vdd} v(xcolumn_b.xcell15.a2)={vdd}
.ic v(xcolumn_b.xcell14.d)=0 v(xcolumn_b.xcell14.db)={vdd} v(xcolumn_b.xcell14.a1)={vdd} v(xcolumn_b.xcell14.a2)={vdd}
.ic v(xcolumn_a.xsense.q)=0 v(xcolumn_a.xsense.q_n)={vdd} v(dout_a)=0
.ic v(xcolumn_b.xsense.q)={vdd} v(xcolumn_b.xsense.q_n)=0 v(dout_b)={vdd}

* the shunt gives a1 and a2 a DC path, as in cellrw
.option rshunt=1e13
* With the default voltage tolerance, 4 of 80 mismatch runs stopped with 'timestep too small' at a
* kit buffer of the phase buffers while a refresh pulse was under way; 10 uV let them run through.
.option reltol=1e-3 abstol=1e-11 vntol=1e-5 itl4=50

.save v(wl_en_source) v(tick) v(rfa) v(se) v(wl15) v(wl14) v(rf15) v(rf14) v(rfb15) v(rfb14)
.save v(dout_a) v(dout_b) v(xcolumn_a.bl) v(xcolumn_a.blb) v(xcolumn_b.bl) v(xcolumn_b.blb)
.save v(xrow15.en_d) v(xrow14.en_d) v(xrow15.hold) v(xrow14.hold)

.control
set filetype=binary
tran 20p 1130n 0 200p
write cellrw_rfa.raw v(wl_en_source) v(tick) v(rfa) v(se) v(wl15) v(wl14) v(rf15) v(rf14) v(rfb15) v(rfb14) v(dout_a) v(dout_b) v(xcolumn_a.bl) v(xcolumn_a.blb) v(xcolumn_b.bl) v(xcolumn_b.blb) v(xrow15.en_d) v(xrow14.en_d) v(xrow15.hold) v(xrow14.hold)
rusage all
.endc

.end
