sense: input offset of the sense amplifier from a staircase of bitline differences

.include $ROOT/spice/wire_loads.sp

vdd vdd 0 {vdd}

* bl - blb steps by 2 mV every 10 ns from -40 mV at 5 ns, 0.1 V below vdd, through 2 kohm and the
* bitline wire; the steps are the constants of scripts/sense_offset.py
.param vcm={vdd-0.1}
bbl bl_src 0 v = {vcm} + 0.5 * (-0.04 + 0.002 * floor(max(time - 5.1n, 0) / 10n))
bblb blb_src 0 v = {vcm} - 0.5 * (-0.04 + 0.002 * floor(max(time - 5.1n, 0) / 10n))
rbl bl_src bl 2k
rblb blb_src blb 2k
xwire bl blb 0 bitline_wire
xcells_wire bl blb 0 0 bitline_cells cells=16

* se high in the second half of every step
vse se_src 0 pulse(0 {vdd} 10n 100p 100p 4.8n 10n)
xbuffer_se se se_src vdd 0 sg13g2_buf_4

xsense se bl blb dout vdd 0 sense_amplifier
xload dout_load dout vdd 0 sg13g2_buf_1
cdout dout 0 7f

.control
set filetype=binary
save v(dout)
tran 50p 415n 0 200p
write sense.raw v(dout)
rusage all
.endc

.end
