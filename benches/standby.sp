loftra standby: whole macro idle, every cell at its leakier value, clk stopped

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/phase_buffers.sp
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/macro.sp
.include $ROOT/build/stimulus/standby.sp

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xmacro clk rst_n req we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ busy vdd vddl 0 macro
cbusy busy 0 5f

* lone cells, one a value, with every line that idles high on their own supply
vlone1 lone1 0 {vdd}
xlone1 lone1 lone1 0 lone1 0 lone1 lone1 lone1 0 cell13t
.ic v(xlone1.d)={vdd} v(xlone1.db)=0 v(xlone1.a1)=0 v(xlone1.a2)=0
vlone0 lone0 0 {vdd}
xlone0 lone0 lone0 0 lone0 0 lone0 lone0 lone0 0 cell13t
.ic v(xlone0.d)=0 v(xlone0.db)={vdd} v(xlone0.a1)={vdd} v(xlone0.a2)={vdd}

.save i(vvdd) i(vvddl) i(vlone1) i(vlone0) v(xmacro.pre_n) v(busy)

.tran 100p 80n
.meas tran ivdd avg i(vvdd) from=30n to=80n
.meas tran ivddl avg i(vvddl) from=30n to=80n
.meas tran icell1 avg i(vlone1) from=30n to=80n
.meas tran icell0 avg i(vlone0) from=30n to=80n
.meas tran vdd_ua param='-ivdd * 1e6'
.meas tran vddl_ua param='-ivddl * 1e6'
.meas tran leak_ua param='-(ivdd + ivddl) * 1e6'
.meas tran cell1_na param='-icell1 * 1e9'
.meas tran cell0_na param='-icell0 * 1e9'
.meas tran array_ua param='-256 * min(icell1, icell0) * 1e6'
.meas tran periphery_ua param='vdd_ua - array_ua'

.end
