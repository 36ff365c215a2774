cell13t_read: read current of the drawn cell in both stored values, bitlines held at vdd

Vdd vdd 0 {vdd}
Vss vss 0 0

* the wordline rises at 1 ns with a 100 ps edge through the row driver's output resistance
Vwl_source wl_source 0 PWL(0 0 1n 0 1.1n {vdd})
Vwlb_source wlb_source 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Rwl wl_source wl 2k
Rwlb wlb_source wlb 2k
Vrf rf 0 0
Vrfb rfb 0 {vdd}
Vwcb wcb 0 {vdd}

* bitlines held at vdd, as at the start of a read after precharge
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vbl1 bl1 0 {vdd}
Vblb1 blb1 0 {vdd}

Xzero bl0 blb0 wl wlb rf rfb wcb vdd vss cell13t
Xone bl1 blb1 wl wlb rf rfb wcb vdd vss cell13t

* written and refreshed levels; a1 and a2 hold only charge, so the run starts from .ic
.ic v(xzero.d)=0 v(xzero.db)={vdd} v(xzero.a1)={vdd} v(xzero.a2)={vdd} v(xzero.n9)=0 v(xzero.x)={vdd-0.4}
.ic v(xone.d)={vdd} v(xone.db)=0 v(xone.a1)=0 v(xone.a2)=0 v(xone.n9)=0 v(xone.x)=0

.tran 5p 3n 0 20p

* current into the cell from the low side's bitline, 1 ns after the wordline edge
.meas tran read0_ua find par('-1e6*i(vbl0)') at=2.1n
.meas tran read1_ua find par('-1e6*i(vblb1)') at=2.1n
.meas tran read_ua param='min(read0_ua, read1_ua)'

* storage nodes after the read edge, to show that neither cell flipped
.meas tran d0_v find v(xzero.d) at=3n
.meas tran db1_v find v(xone.db) at=3n
.end
