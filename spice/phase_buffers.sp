.subckt phase_buffers pre_n_in wen_in rs_in wl_en_in se_in pre_n wen rs wl_en se vdd vss

* lines along the 16 columns
xpre_n pre_n pre_n_in vdd vss sg13g2_buf_2
xwen wen wen_in vdd vss sg13g2_buf_4
xse se se_in vdd vss sg13g2_buf_8

* wl_en also sources the selected wordline through its M7, so its last stage
* is drawn here with a 0.18 um PMOS, which leaks a sixth of a buf_16 in standby.
* 12 um is sized for one wordline and the sources of 16 row drivers, since the
* wordline rise only has to be short against the tick
xwl_en_drive wl_en_n wl_en_in vdd vss sg13g2_inv_2
xwl_en_p wl_en wl_en_n vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4 m=1
xwl_en_n wl_en wl_en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1

* pulse generator input only
xrs rs rs_in vdd vss sg13g2_buf_1
.ends
