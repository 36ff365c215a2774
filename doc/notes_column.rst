Column periphery
================

Design
------

A column is one bitline pair with 16 cells, a precharge, a write driver and a sense amplifier. There is
no column multiplexer, so every column has its own periphery. The width, length and reason of every
device are written beside it in the schematic.

The precharge (xschem/precharge) contains two PMOS from vdd to bl and blb and an equaliser between them,
all gated by pre_n. Its bitline devices are 0.5 um wide, which restores a bitline written to 0 well within
the precharge ticks at ss.

The write driver (xschem/write_driver) pulls bl low for din = 0 and blb low for din = 1 through two NMOS
stacks gated by wen and by din or its inverse. A cross-coupled PMOS pair holds the other bitline high. The
pair is fed from a hold node that a PMOS connects to vdd only while wcb is low, so a driver whose wen is low
leaves both bitlines released. The inverter that makes wcb from wen drives the M9 gates of the 16 cells
and the wcb wire.

The sense amplifier (xschem/sense_amplifier) is a latch-type voltage sense amplifier. The bitlines drive
the gates of the input pair, whose common source is switched to vss by se. The cross-coupled latch sits on
the input pair's drains, and four PMOS reset the latch outputs and the inner nodes to vdd while se is low.
Each latch output drives one small inverter, and the two inverters set and reset a NOR latch that holds the
result until the next se. An inverter from the latch drives dout. A stored 1 (bl high, blb falling) gives
dout = 1.

.. table:: Ports

   =============== ====================================
   block           ports
   =============== ====================================
   precharge       pre_n bl blb vdd
   write_driver    din wen bl blb wcb vdd vss
   sense_amplifier se bl blb dout vdd vss
   =============== ====================================

Column netlists
---------------

spice/column.sp contains the hand-written subcircuits that join the cells and the periphery.
spice/cell_loads.sp contains the lumped loads of the cells that a critical-path netlist leaves out. The
lumped devices copy the sizes of the cell's devices and must be changed with the cell.

.. table:: Subcircuits

   ============= ========================================================= ===============================
   subcircuit    ports                                                     contents
   ============= ========================================================= ===============================
   column        wl0..wl15 wlb0..wlb15 rf0..rf15 rfb0..rfb15 pre_n wen se  16 cells (row 0 nearest the
                 din dout vdd vss                                          periphery), periphery, bitline
                                                                           and wcb wires
   column_edge   wl14 wlb14 rf14 rfb14 wl15 wlb15 rf15 rfb15 pre_n wen se  rows 14 and 15 as cells, one
                 din dout vdd vss                                          bitline_load, periphery, wires
   bitline_load  bl blb wcb vdd vss                                        M1, M2 and M9 of 14 cells
   wordline_load wl wlb rf rfb vdd vss                                     line gates of 15 cells of a row
   ============= ========================================================= ===============================

In bitline_load the access devices are off and their inner node is held at vss. This is the stored value
that leaks each bitline most, so both bitlines carry the worst leakage of 14 cells at once. M9 is placed
with drain and source at vss, which gives wcb the gate load of a conducting M9. In wordline_load the NMOS
gates on wl and rf have drain and source at vss and the PMOS gates on wlb and rfb at vdd, so each gate
shows its full channel capacitance while its line is active.

A column_edge gave the same figures as a full column of 16 cells in the cellrw testbench at typical
(read1_split_mv 1171.6, read0_split_mv 1171.9 and se_dout_ns 0.336 in both, schematic, from a copy of the
testbench with the column subcircuit in place of column_edge, run at tt with --samples 0).

Testbench cellrw
----------------

The testbench places the critical cell (row 15) in a column_edge, with one row_driver, a wordline_load and
the wordline wire on row 15. Row 14 is held idle. The phases come from pulse sources with 100 ps edges
through kit buffer cells and follow the access sequence at 5 ns a tick, with accesses 40 ns apart starting
at 10 ns. The sequence is write 1, read, write 0, read, repeated once. The cell starts at 0 and dout starts
low, so each read follows a read of the other value and every read has a dout edge.

.. table:: Figures

   ============== ===================================================================
   figure         meaning
   ============== ===================================================================
   errors         reads whose dout is on the wrong side of vdd/2 at the end of the access
   read1_split_mv smallest bl - blb at se over the reads of 1
   read0_split_mv smallest blb - bl at se over the reads of 0
   se_dout_ns     largest delay from se to dout over the four reads, 10 fF load
   ============== ===================================================================

A run takes about 20 s of CPU time. A deck with inverted din data printed errors = 4 and negative splits,
which confirms the error count.

Results
-------

Schematic, `signoff sim signoff/loftra.toml cellrw --corner NAME --samples 0`, and for the mismatch rows
`--corner ss --samples 3 --at temp=T`.

.. table:: cellrw

   ==================== ====== ============== ============== ==========
   run                  errors read1_split_mv read0_split_mv se_dout_ns
   ==================== ====== ============== ============== ==========
   tt                   0      1171.6         1171.9         0.336
   ss                   0      1054.9         1048.8         0.545
   sf                   0      1055.2         1026.0         0.425
   fs                   0      1055.5         1055.4         0.426
   ff                   0      1282.8         1283.5         0.241
   ss, -40 C, 3 samples 0      1056.8..1057.4 775.8..959.5   0.547 max
   ss, 85 C, 3 samples  0      1054.8..1055.5 1043.1..1051.9 0.550 max
   ==================== ====== ============== ============== ==========

The bitline that is read falls close to vss before se in every run, so cellrw exercises the sense
amplifier at a full split. The sense amplifier was therefore also characterised alone at ss, 1.08 V, with
bl and blb driven through 10 kOhm and 40 fF and dout loaded with 10 fF. A staircase of bitline differences
in 5 mV steps gave the input offset. This deck is not part of the project.

.. table:: Sense amplifier alone, schematic, ss 1.08 V

   ============================================= ==============================
   quantity                                      value
   ============================================= ==============================
   offset without mismatch, 85 C and -40 C       within one 5 mV step of zero
   offset sigma, 16 mismatch seeds, 85 C         15 mV (largest 27.5 mV)
   se to dout, 150 mV split, dout falling, 85 C  0.56 ns
   se to dout, 150 mV split, dout falling, -40 C 0.56 ns
   se to dout, 150 mV split, dout rising         0.42 to 0.43 ns
   ============================================= ==============================

Design notes
------------

The first sense amplifier fed a NAND SR latch straight from the latch outputs. At ss, 85 C it needed
30 mV more split to change its decision than to repeat it, because the NAND whose output changes couples
its swing back into one latch output only. A column that reads alternating values sees this offset on every
read. Each latch output now drives an equal inverter, and the inverters set a NOR latch. The offset
without mismatch fell to within the 5 mV step of the characterisation.

With an input pair of 2 um by 0.2 um and a latch of 1 um by 0.13 um the offset sigma was 26 mV over 12
seeds. Runs with mismatch on one device group at a time showed that the latch NMOS contributed most, then
the input pair. The input pair was enlarged to 4 um by 0.4 um and the latch NMOS to 2 um by 0.3 um, which
gave 15 mV at almost the same delay.

Note that the larger input pair kicks the high bitline down by about 0.3 V when se rises (1.06 V to
0.76 V at ss, 85 C), because the gate charge of the input device that stays on is drawn from the bitline
while its source falls. The kick follows the decision and is mostly common to both bitlines while the latch
resolves, but the accessed cell sees the lowered bitline for the rest of the wordline pulse. The cell held
its value in every run above.
