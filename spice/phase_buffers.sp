.subckt phase_buffers pre_n_in wen_in rs_in wl_en_in se_in pre_n wen rs wl_en se vdd vss

* lines along the 16 columns
xpre_n pre_n pre_n_in vdd vss sg13g2_buf_8
xwen wen wen_in vdd vss sg13g2_buf_8
xse se se_in vdd vss sg13g2_buf_8

* lines along the 16 row drivers
xwl_en wl_en wl_en_in vdd vss sg13g2_buf_4

* pulse generator input only
xrs rs rs_in vdd vss sg13g2_buf_2
.ends
