.subckt phase_buffers pre_n_in wen_in rs_in wl_en_in se_in pre_n wen rs wl_en se vdd vss

* lines along the 16 columns
xpre_n pre_n pre_n_in vdd vss sg13g2_buf_2
xwen wen wen_in vdd vss sg13g2_buf_4
xse se se_in vdd vss sg13g2_buf_8

* wl_en also sources the selected wordline through its M7, so its last stage
* is drawn here with a 0.18 um PMOS, which leaks a sixth of a buf_16 in standby.
* 12 um is sized for one wordline and the sources of 16 row drivers, since the
* wordline rise only has to be short against the tick
xwl_en_drive wl_en_n wl_en_in wl_en_keep vdd vss sg13g2_nand2_2
xwl_en_p wl_en wl_en_n vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4 m=1
xwl_en_n wl_en wl_en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1

* read wordline pulse
* A read drops wl_en_keep three delay cells after wl_en rises (a wordline of about 1.1 ns at tt and
* 1.5 ns at ss -40 C), because the cell would take its bitline to vss within the first tick while
* the sense amplifier needs far less. The bitlines float with their split until se. A write holds
* wl_en_keep high through both ticks.
xwl_en_delay1 wl_en_late1 wl_en_in vdd vss sg13g2_dlygate4sd3_1
xwl_en_delay2 wl_en_late2 wl_en_late1 vdd vss sg13g2_dlygate4sd3_1
xwl_en_delay3 wl_en_late wl_en_late2 vdd vss sg13g2_dlygate4sd3_1
xwl_en_keep wl_en_keep wen_in wl_en_late vdd vss sg13g2_nand2b_1

* pulse generator input only
xrs rs rs_in vdd vss sg13g2_buf_1
.ends
