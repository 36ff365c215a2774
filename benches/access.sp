loftra access: each timed read follows a read of the other value

.include $ROOT/spice/wire_loads.sp
.include $ROOT/spice/cell_loads.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/phase_buffers.sp
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/macro_critical.sp
.include $ROOT/build/stimulus/access.sp

* a 1e13 ohm shunt on every node (0.13 pA at 1.32 V) gives a1 and a2 a DC path; without it the
* operating point failed at ss -40 C in two mismatch samples of cellrw and in access
.option rshunt=1e13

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

.control
set filetype=ascii
* step limit as in rw
tran 100p 250n 0 500p
let pre_n = v(xmacro.xcore.pre_n)
let wen = v(xmacro.xcore.wen)
write access.raw v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) pre_n wen 
rusage all
.endc

.end
