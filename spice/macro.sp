* loftra, 16 words x 16 bits

.subckt macro_core tick clk rst_n req we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 busy vdd vddl vss

* sequencer on its own supply, phase buffers on vdd
xsequencer clk rst_n req we pre_n_q wen_q rs_q wl_en_q se_q busy vddl vss sequencer
xphase pre_n_q wen_q rs_q wl_en_q se_q pre_n wen rs wl_arm wl_en se vdd vss phase_buffers
xphase_wire pre_n wen se vss phase_wire

* refresh pulse and decoder
xpulse rs rfp vdd vss pulse_generator

* a refresh of every word on each tick of the refresh timer
xrefresh tick rfa vdd vss refresh_pulse_generator
xrfp_wire rfp vss decoder_wire
xwl_arm_wire wl_arm vss decoder_wire
xwl_en_wire wl_en vss decoder_wire
xdecoder a0 a1 a2 a3 wl_arm wl_en rfp rfa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2
+ rf3 rf4 rf5 rf6 rf7 rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7
+ rfb8 rfb9 rfb10 rfb11 rfb12 rfb13 rfb14 rfb15 vdd vss decoder

* wordline wires
xrow_wire0 wl0 wlb0 rf0 rfb0 vss wordline_wire
xrow_wire1 wl1 wlb1 rf1 rfb1 vss wordline_wire
xrow_wire2 wl2 wlb2 rf2 rfb2 vss wordline_wire
xrow_wire3 wl3 wlb3 rf3 rfb3 vss wordline_wire
xrow_wire4 wl4 wlb4 rf4 rfb4 vss wordline_wire
xrow_wire5 wl5 wlb5 rf5 rfb5 vss wordline_wire
xrow_wire6 wl6 wlb6 rf6 rfb6 vss wordline_wire
xrow_wire7 wl7 wlb7 rf7 rfb7 vss wordline_wire
xrow_wire8 wl8 wlb8 rf8 rfb8 vss wordline_wire
xrow_wire9 wl9 wlb9 rf9 rfb9 vss wordline_wire
xrow_wire10 wl10 wlb10 rf10 rfb10 vss wordline_wire
xrow_wire11 wl11 wlb11 rf11 rfb11 vss wordline_wire
xrow_wire12 wl12 wlb12 rf12 rfb12 vss wordline_wire
xrow_wire13 wl13 wlb13 rf13 rfb13 vss wordline_wire
xrow_wire14 wl14 wlb14 rf14 rfb14 vss wordline_wire
xrow_wire15 wl15 wlb15 rf15 rfb15 vss wordline_wire

* array and column periphery
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din0 dout0 vdd vss column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din1 dout1 vdd vss column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din2 dout2 vdd vss column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din3 dout3 vdd vss column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din4 dout4 vdd vss column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din5 dout5 vdd vss column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din6 dout6 vdd vss column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din7 dout7 vdd vss column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din8 dout8 vdd vss column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din9 dout9 vdd vss column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din10 dout10 vdd vss column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din11 dout11 vdd vss column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din12 dout12 vdd vss column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din13 dout13 vdd vss column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din14 dout14 vdd vss column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3
+ wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7
+ rf8 rf9 rf10 rf11 rf12 rf13 rf14 rf15 rfb0 rfb1 rfb2 rfb3 rfb4 rfb5 rfb6 rfb7 rfb8 rfb9 rfb10
+ rfb11 rfb12 rfb13 rfb14 rfb15 pre_n wen se din15 dout15 vdd vss column
.ends


* the macro with its refresh timer; benches that hold for many intervals replay the timer's tick
* into the core instead, because the timer's reference forces 20 ns steps
.subckt macro clk rst_n req we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 busy vdd vddl vss
xtimer tick vdd vss refresh_timer
xcore tick clk rst_n req we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 busy vdd vddl vss macro_core
.ends
