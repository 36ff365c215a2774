cellrw: critical cell writes and reads both values through its column

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/phase_buffers.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* phases, 40 ns accesses from 10 ns, write 1, read, write 0, read, twice
Vpre pre_n_source 0 PULSE(0 {vdd} 15n 100p 100p 19.9n 40n)
Vwl_en wl_en_source 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 40n)
Vwen wen_source 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 80n)
* rs in ticks 5 and 6 of every write and ticks 1 to 4 of every read, into the pulse generator
Vrs rs_source 0 PWL(0 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0 54.95n 0 55.05n {vdd}
+ 74.95n {vdd} 75.05n 0 80n 0) r=0
Vse se_source 0 PULSE(0 {vdd} 65n 100p 100p 9.9n 80n)
Vdin din_source 0 PULSE(0 {vdd} 8n 100p 100p 79.9n 160n)
Vrfa rfa_source 0 0

* the macro's phase buffers, so a read has its short wordline pulse
Xphase pre_n_source wen_source rs_source wl_en_source se_source pre_n wen rs wl_arm wl_en se vdd vss phase_buffers
Xwl_arm_wire wl_arm vss decoder_wire
Xwl_en_wire wl_en vss decoder_wire
Xpulse rs rfp vdd vss pulse_generator
Xrfp_wire rfp vss decoder_wire
Xbuffer_din din din_source vdd vss sg13g2_buf_1
Xbuffer_rfa rfa rfa_source vdd vss sg13g2_buf_1
Xphase_wire pre_n wen se vss phase_wire

* row 15 selected, row 14 idle
Xrow vdd vdd wl_arm wl_en rfp rfa wl15 wlb15 rf15 rfb15 vdd vss row_driver
Xrow_load wl15 wlb15 rf15 rfb15 vdd vss wordline_load
Xrow_wire wl15 wlb15 rf15 rfb15 vss wordline_wire
Xrow_load_wire wl15 wlb15 rf15 rfb15 vss wordline_cells cells=15

Xcolumn vss vdd vss vdd wl15 wlb15 rf15 rfb15 pre_n wen se din dout vdd vss column_edge
Cdout dout vss 10f

* Storage nodes start from .ic because the operating point can leave a latch
* metastable. dout starts low, so the first read of a 1 also gives a dout edge.
.ic v(xcolumn.xcell15.d)=0 v(xcolumn.xcell15.db)={vdd} v(xcolumn.xcell15.a1)={vdd} v(xcolumn.xcell15.a2)={vdd}
.ic v(xcolumn.xcell14.d)=0 v(xcolumn.xcell14.db)={vdd} v(xcolumn.xcell14.a1)={vdd} v(xcolumn.xcell14.a2)={vdd}
.ic v(xcolumn.xsense.q)=0 v(xcolumn.xsense.q_n)={vdd} v(dout)=0

* a 1e13 ohm shunt on every node (0.13 pA at 1.32 V) gives a1 and a2 a DC path; without it the
* operating point failed at ss -40 C in two mismatch samples of cellrw and in access
.option rshunt=1e13

* a 200 ps step limit and the default tolerance cut the run from 23 s to 6 s at ss; the splits moved
* by 1 mV and se_dout_ns by 0.02 ns
.option reltol=1e-3
.tran 20p 330n 0 200p

* split at se, read 1 at 50 ns and 210 ns, read 0 at 130 ns and 290 ns
.meas tran bl_1a find v(xcolumn.bl) at=65n
.meas tran blb_1a find v(xcolumn.blb) at=65n
.meas tran bl_0a find v(xcolumn.bl) at=145n
.meas tran blb_0a find v(xcolumn.blb) at=145n
.meas tran bl_1b find v(xcolumn.bl) at=225n
.meas tran blb_1b find v(xcolumn.blb) at=225n
.meas tran bl_0b find v(xcolumn.bl) at=305n
.meas tran blb_0b find v(xcolumn.blb) at=305n
.meas tran read1_split_mv param='1000*min(bl_1a-blb_1a, bl_1b-blb_1b)'
.meas tran read0_split_mv param='1000*min(blb_0a-bl_0a, blb_0b-bl_0b)'

* dout at the end of each access
.meas tran dout_1a find v(dout) at=89.5n
.meas tran dout_0a find v(dout) at=169.5n
.meas tran dout_1b find v(dout) at=249.5n
.meas tran dout_0b find v(dout) at=329.5n
.meas tran errors param='(1-sgn(dout_1a-vdd/2))/2 + (1+sgn(dout_0a-vdd/2))/2 + (1-sgn(dout_1b-vdd/2))/2 + (1+sgn(dout_0b-vdd/2))/2'

* se to dout
.meas tran delay_1a trig v(se) val='vdd/2' rise=1 td=60n targ v(dout) val='vdd/2' cross=1 td=60n
.meas tran delay_0a trig v(se) val='vdd/2' rise=1 td=140n targ v(dout) val='vdd/2' cross=1 td=140n
.meas tran delay_1b trig v(se) val='vdd/2' rise=1 td=220n targ v(dout) val='vdd/2' cross=1 td=220n
.meas tran delay_0b trig v(se) val='vdd/2' rise=1 td=300n targ v(dout) val='vdd/2' cross=1 td=300n
.meas tran se_dout_ns param='1e9*max(max(delay_1a, delay_0a), max(delay_1b, delay_0b))'

.end
