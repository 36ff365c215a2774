loftra access waves: the access deck up to the end of the read of word 15, with the column nodes saved

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/phase_buffers.sp
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/macro_critical.sp
.include $ROOT/build/stimulus/access.sp

* solver settings as in the access bench
.option rshunt=1e13
.option reltol=1e-3
.option noopiter gminfactor=2

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xmacro clk rst_n req we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ busy vdd vddl 0 macro_critical
cbusy busy 0 5f

.save v(clk) v(dout15) v(xmacro.xcore.wl15) v(xmacro.xcore.se) v(xmacro.xcore.pre_n)
.save v(xmacro.xcore.xcolumn15.bl) v(xmacro.xcore.xcolumn15.blb)

.control
set filetype=ascii
* the read of word 15 that follows a read of word 14 ends at 170 ns
tran 100p 172n 0 100p
let wl = v(xmacro.xcore.wl15)
let se = v(xmacro.xcore.se)
let pre_n = v(xmacro.xcore.pre_n)
let bl = v(xmacro.xcore.xcolumn15.bl)
let blb = v(xmacro.xcore.xcolumn15.blb)
write access_waves.raw v(clk) v(dout15) wl se pre_n bl blb
rusage all
.endc

.end
