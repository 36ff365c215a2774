* hold levels of a1 and a2 and the overdrive of M10 and M11

* supply and idle phases through kit buffers
vdd vdd 0 {vdd}
vrf rf_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vrfb rfb_src 0 pwl(0 0 20n 0 20.1n {vdd})
vlow low_src 0 0
vhigh high_src 0 {vdd}
xbuf_rf rf rf_src vdd 0 sg13g2_buf_4
xbuf_rfb rfb rfb_src vdd 0 sg13g2_buf_4
xbuf_wl wl low_src vdd 0 sg13g2_buf_4
xbuf_wlb wlb high_src vdd 0 sg13g2_buf_4
xbuf_pre pre_n low_src vdd 0 sg13g2_buf_4
xbuf_wen wen low_src vdd 0 sg13g2_buf_4
xbuf_din din low_src vdd 0 sg13g2_buf_4

* bitlines precharged, write driver idle
xprecharge pre_n bl blb vdd precharge
xwrite din wen bl blb wcb vdd 0 write_driver

* one cell for each stored value
xhold0 bl blb wl wlb rf rfb wcb vdd 0 cell13t
xhold1 bl blb wl wlb rf rfb wcb vdd 0 cell13t

* a1 and a2 start on the wrong rail and reach their levels only through M5 and M8
.ic v(xhold0.d)=0 v(xhold0.db)={vdd} v(xhold0.a1)={vdd} v(xhold0.a2)=0 v(xhold0.x)={vdd-0.4} v(xhold0.n9)=0
.ic v(xhold1.d)={vdd} v(xhold1.db)=0 v(xhold1.a1)={vdd} v(xhold1.a2)=0 v(xhold1.x)=0 v(xhold1.n9)=0

* threshold references, sizes of M10 and M11 in cell13t, 100 nA x W/L at 50 mV
xref11 dref11 gref11 0 0 sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
vdref11 dref11 0 0.05
vgref11 gref11 0 0
xref10 dref10 gref10 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vdref10 dref10 vdd -0.05
vgref10 gref10 vdd 0

.control
dc vgref11 0 1 1m
meas dc vth11 find v(gref11) when i(vdref11)=-166.7n
dc vgref10 0 -1 -1m
meas dc gate10 find v(gref10) when i(vdref10)=200n

tran 10p 40n
meas tran hold_a2_v find v(xhold0.a2) at=40n
meas tran hold_a1_off_v find v(xhold0.a1) at=40n
meas tran hold_n9_v find v(xhold0.n9) at=40n
meas tran hold_a1_v find v(xhold1.a1) at=40n
meas tran hold_a2_off_v find v(xhold1.a2) at=40n
meas tran hold_vdd_v find v(vdd) at=40n
meas tran hold0_d_v find v(xhold0.d) at=40n
meas tran hold1_d_v find v(xhold1.d) at=40n

let m11_vth_v = dc1.vth11
let vth10 = hold_vdd_v - dc2.gate10
let m10_vth_v = vth10
let m11_overdrive_v = hold_a2_v - hold_n9_v - m11_vth_v
let m10_overdrive_v = hold_vdd_v - hold_a1_v - vth10
print m11_vth_v m10_vth_v m11_overdrive_v m10_overdrive_v
.endc
.end
