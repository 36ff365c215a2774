hold: levels of a1 and a2 after a flipping write and after a read

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* phases as in cellrw: write 1, read, write 0, read, 40 ns apart from 10 ns
Vpre pre_n_source 0 PULSE(0 {vdd} 15n 100p 100p 19.9n 40n)
Vwl_en wl_en_source 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 40n)
Vwen wen_source 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 80n)
* rs in ticks 5 and 6 of every write and ticks 1 to 4 of every read, into the pulse generator
Vrs rs_source 0 PWL(0 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0 54.95n 0 55.05n {vdd}
+ 74.95n {vdd} 75.05n 0 80n 0) r=0
Vse se_source 0 PULSE(0 {vdd} 65n 100p 100p 9.9n 80n)
Vdin din_source 0 PULSE(0 {vdd} 8n 100p 100p 79.9n 160n)
Vrfa rfa_source 0 0

Xbuffer_pre pre_n pre_n_source vdd vss sg13g2_buf_4
Xbuffer_wl_en wl_en wl_en_source vdd vss sg13g2_buf_4
Xbuffer_wen wen wen_source vdd vss sg13g2_buf_4
Xbuffer_rs rs rs_source vdd vss sg13g2_buf_4
Xpulse rs rfp vdd vss pulse_generator
Xrfp_wire rfp vss decoder_wire
Xbuffer_se se se_source vdd vss sg13g2_buf_4
Xbuffer_din din din_source vdd vss sg13g2_buf_1
Xbuffer_rfa rfa rfa_source vdd vss sg13g2_buf_1
Xphase_wire pre_n wen se vss phase_wire

* row 15 selected, row 14 idle
* no rfa pulse meets an access here, so the row is armed by its wordline line itself
Xrow vdd vdd wl_en wl_en rfp rfa wl15 wlb15 rf15 rfb15 vdd vss row_driver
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

* threshold references, sizes of M10 and M11 in cell13t, 100 nA x W/L at |Vds| = 50 mV
xref11 dref11 gref11 0 0 sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
vdref11 dref11 0 0.05
vgref11 gref11 0 0
xref10 dref10 gref10 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vdref10 dref10 vdd -0.05
vgref10 gref10 vdd 0

* the shunt gives a1 and a2 a DC path; the operating point at ss -40 C failed without it
.option rshunt=1e13

.control
dc vgref11 0 1.2 1m
meas dc vth11 find v(gref11) when i(vdref11)=-166.7n
dc vgref10 0 -1.2 -1m
meas dc gate10 find v(gref10) when i(vdref10)=200n

tran 20p 170n 0 200p

* end of each access: write 1 at 10 ns, read at 50 ns, write 0 at 90 ns, read at 130 ns
meas tran a1_write_v find v(xcolumn.xcell15.a1) at=49n
meas tran a1_read_v find v(xcolumn.xcell15.a1) at=89n
meas tran a2_write_v find v(xcolumn.xcell15.a2) at=129n
meas tran a2_read_v find v(xcolumn.xcell15.a2) at=169n
meas tran n9_write_v find v(xcolumn.xcell15.n9) at=129n
meas tran n9_read_v find v(xcolumn.xcell15.n9) at=169n
meas tran vdd_v find v(vdd) at=169n

let m11_vth_v = dc1.vth11
let m10_vth_v = vdd_v - dc2.gate10
let m10_write_overdrive_v = vdd_v - a1_write_v - m10_vth_v
let m10_read_overdrive_v = vdd_v - a1_read_v - m10_vth_v
let m11_write_overdrive_v = a2_write_v - n9_write_v - m11_vth_v
let m11_read_overdrive_v = a2_read_v - n9_read_v - m11_vth_v
print m11_vth_v m10_vth_v m10_write_overdrive_v m10_read_overdrive_v m11_write_overdrive_v m11_read_overdrive_v
.endc

.end
