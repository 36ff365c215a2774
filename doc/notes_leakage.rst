Periphery standby leakage
=========================

Design
------

In standby clk is held low, req is low and rst_n is high, so pre_n, wl_en, wen, rs and se are low.
Every wl and rf line is low and every wlb and rfb line is high.
Each device that is off with the full supply across it then leaks, and at ff, 1.32 V, 85 C the periphery leaks more than the array.
Single devices in a DC run at that corner leak 4.26 nA/um as a 0.13 um PMOS, 1.28 nA/um as a 0.18 um PMOS, 1.88 nA/um as a 0.13 um NMOS and 0.40 nA/um as a stack of two 0.13 um NMOS.
Long NMOS leak more than short ones, so an NMOS that is off in standby is kept at 0.13 um and is stacked or made narrow instead.

The periphery uses four measures:

* A driver PMOS that is off in standby takes its source from the line that enables it, so it has no voltage across it in standby.
  In the row driver M7 and M9 are fed from wl_en, and M19 and M21 from rfp.
* A PMOS that is off in standby and is not on a critical edge is 0.18 um long.
* An NMOS that is off in standby with vdd on its drain is stacked with a second device of the same gate (wlb and rfb pull-downs, sense amplifier tail, long delay NMOS of the pulse generator).
* Phase lines use the smallest kit buffer that meets their timing.

Because wl_en and rfp now supply the selected row's wordline and refresh line, their drivers carry that charge.
The last stage of the wl_en driver in the phase buffers is an inverter with a 24 um by 0.18 um PMOS, which drives about as hard as a sg13g2_buf_16 and leaks a third as much.
The rfp driver of the pulse generator (M15) is 6 um by 0.18 um.
Note that a testbench which drives wl_en or rfp straight into a row driver must give them the drive of a real buffer, because the wordline rise follows the strength of that source.

Changes
-------

.. list-table:: Device changes
   :header-rows: 1

   * - block
     - devices
     - change
   * - row driver
     - M7, M9
     - source on wl_en, M7 5 um to 12 um, M9 1 um to 1.5 um
   * - row driver
     - M19, M21
     - source on rfp
   * - row driver
     - M4, M5, M6
     - 1.2 um to 2 um, to pull the larger M7 gate down
   * - row driver
     - M10
     - 0.5 um to 0.75 um, to match M9
   * - row driver
     - M12 with M25, M24 with M26
     - stacked pull-downs of wlb (3 um each) and rfb (1 um each)
   * - sense amplifier
     - M1 with M26
     - stacked tail, 4 um each
   * - sense amplifier
     - M12, M14, M17, M21, M24
     - 0.18 um, M12 and M14 0.6 um wide, M17 and M21 1.2 um wide
   * - pulse generator
     - M2 with M17, M6 with M18
     - 0.3 um by 0.13 um device stacked under each long delay NMOS
   * - pulse generator
     - M7, M15, M16
     - M7 0.18 um, M15 6 um by 0.18 um, M16 1.5 um to 2 um
   * - predecoder
     - every PMOS
     - 0.18 um, output PMOS 2 um to 1.5 um
   * - predecoder
     - every NMOS but the input inverters
     - NAND2 stacks 0.8 um to 0.5 um, output NMOS 1 um to 0.6 um
   * - phase buffers
     - pre_n, wen, rs, wl_en
     - sg13g2_buf_8 to buf_2, buf_8 to buf_4, buf_2 to buf_1, buf_4 to sg13g2_inv_4 and the drawn inverter

The write driver and the precharge are unchanged.
Moving the wen device of the write driver to the bottom of its stack cut its leakage only from 1.88 nA to 1.69 nA, which was not worth the slower write edge.

Results
-------

All block figures are from the schematic, in scratch ngspice testbenches that are not part of the project.
The leakage testbench places one instance of each block on its own supply at ff, 1.32 V, 85 C with the standby input levels and the address at 0, and averages each supply current from 10 ns to 20 ns of a 20 ns transient.
The bitlines of the column blocks are held at vdd by the precharge, which is on, so the current that the write driver and the sense amplifier draw from the bitlines is counted under the precharge.
The sense amplifier output latch starts from q = 0 (dout low), which is its leakier value.
A macro figure counts one selected row, six rows with one predecoded line high and nine with none.

.. list-table:: Standby leakage at ff, 1.32 V, 85 C, schematic (nA)
   :header-rows: 1

   * - block
     - before, per instance
     - after, per instance
     - instances
     - before, macro
     - after, macro
   * - row driver, selected address
     - 45.7
     - 11.0
     - 1
     - 672
     - 90
   * - row driver, one line high
     - 41.7
     - 5.3
     - 6
     -
     -
   * - row driver, no line high
     - 41.8
     - 5.3
     - 9
     -
     -
   * - predecoder
     - 36.4
     - 12.4
     - 2
     - 73
     - 25
   * - pulse generator
     - 29.3
     - 11.7
     - 1
     - 29
     - 12
   * - precharge with bitline currents
     - 2.4
     - 2.4
     - 16
     - 38
     - 38
   * - write driver
     - 1.7
     - 1.7
     - 16
     - 27
     - 27
   * - sense amplifier
     - 28.8
     - 9.8
     - 16
     - 461
     - 157
   * - phase buffers
     - 161.8
     - 114.2
     - 1
     - 162
     - 114
   * - total
     -
     -
     -
     - 1463
     - 463

Of the phase buffers after the change, sg13g2_buf_8 on se leaks 43.3 nA, buf_4 on wen 21.0 nA, buf_2 on pre_n 11.0 nA, buf_1 on rs 5.9 nA and the wl_en driver about 33 nA.

The row timing testbench drives rs and wl_en through the phase buffers from sg13g2_buf_1 cells, as the sequencer flip-flops do, with rs rising 5 ns before wl_en.
The selected row carries one cell13t, a wordline_load of 15 cells and the wordline wire, and wl_en and rfp carry 15 further row drivers and their decoder wires.
Widths and delays are taken at vdd/2 and the wl rise from 10 to 90 percent.

.. list-table:: Row driver and pulse generator timing, schematic
   :header-rows: 1

   * - corner
     - wl rise (ps)
     - wl_en to wl (ps)
     - wl_en to wlb (ps)
     - rfp width (ns)
     - rf width (ns)
     - rfb width (ns)
     - rf end to wl rise (ns)
   * - ss 1.08 V 85 C, before
     - 239
     - 293
     - 362
     - 1.62
     - 1.91
     - 2.40
     - 2.71
   * - ss 1.08 V 85 C
     - 203
     - 298
     - 502
     - 2.00
     - 1.92
     - 1.92
     - 2.43
   * - tt 1.2 V 25 C, before
     - 166
     - 189
     - 232
     - 1.06
     - 1.22
     - 1.56
     - 3.52
   * - tt 1.2 V 25 C
     - 144
     - 192
     - 326
     - 1.30
     - 1.21
     - 1.18
     - 3.35
   * - ff 1.32 V 85 C
     - 121
     - 147
     - 249
     - 1.19
     - 1.10
     - 1.03
     - 3.54
   * - sf 1.08 V -40 C
     - 151
     - 245
     - 423
     - 1.34
     - 1.35
     - 0.81
     - 3.21
   * - fs 1.08 V -40 C
     - 171
     - 244
     - 406
     - 1.31
     - 1.16
     - 1.25
     - 3.29

Note that this testbench gave a wl rise of 239 ps at ss before the change, against 178 ps in the decoder results, so figures of the two testbenches should not be compared directly.
The wlb fall is slower than before because M9 is fed from wl_en and the wlb pull-down is a stack, and it still completes within the first 0.6 ns of the 5 ns tick.

The sense amplifier alone, with bl and blb driven through 10 kOhm and 40 fF at a 150 mV split, se from sg13g2_buf_4 and dout loaded with 10 fF, gave at ss, 1.08 V, 85 C a se to dout delay of 436 ps (dout rising) and 550 ps (dout falling) before the change, and 540 ps and 678 ps after it.
The 0.18 um devices of the output latch account for most of the increase.

.. list-table:: Testbenches after the change, schematic
   :header-rows: 1

   * - run
     - figures
   * - ``signoff sim signoff/loftra.toml standby --corner ff``
     - leak_ua 1.569 (2.358 before), periphery_ua 0.472 (1.469 before), array_ua 0.787, vddl_ua 0.310, cell1_na 3.074, cell0_na 1.601
   * - ``signoff sim signoff/loftra.toml cellrw --corner ss --samples 0``
     - errors 0, read1_split_mv 1054.1, read0_split_mv 1050.9, se_dout_ns 0.675 (0.545 before)
   * - ``signoff sim signoff/loftra.toml cellrw --corner ss -j 2``, 40 samples at -40 C and 40 at 85 C
     - rw_mismatch met, errors 0 in all 80 samples, read0_split_mv 955.4 to 1043.5 at -40 C, se_dout_ns 0.637 to 0.683 at -40 C and 0.662 to 0.705 at 85 C

The periphery still exceeds its 300 nA share of the leakage budget by 172 nA.
The sense amplifiers (157 nA), the phase buffers (114 nA) and the row drivers (90 nA) are the largest parts.
The array figure of the standby run (787 nA) exceeds its own share of 450 nA, so standby_leakage is missed on the schematic whatever the periphery does.
