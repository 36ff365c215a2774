.subckt phase_buffers pre_n_in wen_in rs_in wl_en_in se_in pre_n wen rs wl_arm wl_en se vdd vss

* lines along the 16 columns
xpre_n pre_n pre_n_in vdd vss sg13g2_buf_2
xwen wen wen_in vdd vss sg13g2_buf_4
xse se se_in vdd vss sg13g2_buf_8

xwordline wen_in wl_en_in wl_arm wl_en vdd vss wordline_phases

* pulse generator input only
xrs rs rs_in vdd vss sg13g2_buf_1
.ends

* wl_arm selects the addressed row at the wordline clock edge, and wl_en raises its wordline three
* delay cells later (1.1 ns at tt, 1.35 ns at ss -40 C). A refresh kick in place on that row is taken
* back in between, so the wordline does not wait for it and keeps its full width.
.subckt wordline_phases wen_in wl_en_in wl_arm wl_en vdd vss
xwl_delay1 wl_late1 wl_en_in vdd vss sg13g2_dlygate4sd3_1
xwl_delay2 wl_late2 wl_late1 vdd vss sg13g2_dlygate4sd3_1
xwl_delay3 wl_late3 wl_late2 vdd vss sg13g2_dlygate4sd3_1

* read wordline pulse
* A read drops wl_keep three more delay cells later, the last of them the kit's shortest (a wordline
* of 0.9 ns at tt and 1.3 ns at ss -40 C at vdd/2), because the cell would take its bitline to vss
* within the first tick while the sense amplifier needs far less. The bitlines float with their split
* until se. A write holds wl_keep high through both ticks.
xwl_delay4 wl_late4 wl_late3 vdd vss sg13g2_dlygate4sd3_1
xwl_delay5 wl_late5 wl_late4 vdd vss sg13g2_dlygate4sd3_1
xwl_delay6 wl_late6 wl_late5 vdd vss sg13g2_dlygate4sd1_1
xwl_keep wl_keep wen_in wl_late6 vdd vss sg13g2_nand2b_1

* wl_arm drives the arm nand3 of every row and the decoder wire
xwl_arm_n wl_arm_n wl_en_in wl_keep vdd vss sg13g2_nand2_1
xwl_arm wl_arm wl_arm_n vdd vss sg13g2_inv_4

* wl_en also sources the selected wordline through its M7, so its last stage
* is drawn here with a 0.18 um PMOS, which leaks a sixth of a buf_16 in standby.
* 12 um is sized for one wordline and the sources of 16 row drivers, since the
* wordline rise only has to be short against the tick. It falls one gate after wl_arm.
xwl_en_drive wl_en_n wl_late3 wl_arm vdd vss sg13g2_nand2_2
xwl_en_p wl_en wl_en_n vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4 m=1
xwl_en_n wl_en wl_en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
.ends
