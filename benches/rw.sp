loftra rw: checkerboard and inverse on words 15 and 14, accesses 40 ns apart

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/phase_buffers.sp
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/macro_critical.sp
.include $ROOT/build/stimulus/rw.sp

* the simulator's default tolerance halves the run time of the macro benches; at tt it moved the
* read-disturb levels of rw by under 5 mV against reltol=1e-4
.option reltol=1e-3

* with the drawn cell the direct operating point failed at fs (rw) and at ss -40 C (access), and
* gmin and source stepping after it did not recover; gmin stepping from the start converges.
* A gmin factor of 2 in place of 10 took the operating point of rw at fs -40 C from 198 to 125 CPU
* seconds (1.5 took 131, 3 took 134)
.option noopiter gminfactor=2

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xmacro clk rst_n req we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ busy vdd vddl 0 macro_critical
cbusy busy 0 5f

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xmacro.xcore.pre_n) v(xmacro.xcore.wen)
.save v(xmacro.xcore.xcolumn15.xcell15.d) v(xmacro.xcore.xcolumn15.xcell15.db)

.control
set filetype=ascii
* a 500 ps step limit in place of the 100 ps that tran 100p implies cut the transient of rw at tt
* by 13 % and moved its read-disturb rises by under 1 mV
tran 100p 330n 0 500p
let pre_n = v(xmacro.xcore.pre_n)
let wen = v(xmacro.xcore.wen)
let d15 = v(xmacro.xcore.xcolumn15.xcell15.d)
let db15 = v(xmacro.xcore.xcolumn15.xcell15.db)
write rw.raw v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) pre_n wen d15 db15
rusage all
.endc

.end
