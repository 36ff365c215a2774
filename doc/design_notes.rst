Design notes
============

These notes give the sizing of each block, the hand estimates made before the strike search, and
each design failure met, with its cause and fix. Every figure names the run that made it and comes
from the schematic with estimated wire loads; no block is drawn yet. The device table against
channel length is in the device characterisation document.

Bit cell and DICE reference
---------------------------

Cell
~~~~

The 13T cell (xschem/cell13t) stores d and its Schmitt inverse db. While the cell holds data its loop is
open: M5 to M8 are off, so a1 and a2 are dynamic copies of db that drive the d pull-up M10 and the d
pull-down M11. A read closes the loop through M6 and M7 for the wordline pulse, and every access of the
word closes it through M5 and M8 for the rf pulse. The width, length and reason of every device are
written beside it in the schematic.

.. list-table:: Device sizes
   :header-rows: 1

   * - device
     - W / L (um)
     - device
     - W / L (um)
   * - M1, M2
     - 0.2 / 0.13
     - M5
     - 0.5 / 0.5
   * - M3
     - 0.5 / 3
     - M6, M7
     - 0.3 / 1
   * - M4
     - 0.3 / 0.3
     - M8
     - 0.5 / 1
   * - M12
     - 0.3 / 0.13
     - M10
     - 2 / 1
   * - M13
     - 0.15 / 0.13
     - M11
     - 0.3 / 0.18
   * - M9
     - 0.3 / 0.13
     -
     -

The sizes follow from these measurements on the schematic:

- At ff, 85 C, 1.32 V the long lv NMOS leaks 4 to 13 nA/um with Vgs = 0, and a narrow one more (21 nA/um
  at 0.2 / 2 um, 40 nA/um at 0.15 / 1 um), against 3.5 nA/um at 0.13 um. NMOS gate leakage in inversion
  is about 4.5 nA/um2 at 1.32 V, ten times that of the PMOS. Every NMOS with a full drain-source voltage
  in standby is therefore short and narrow, and the gate area that loads d and a1 sits on the PMOS M3 and
  M10.
- M11 is 0.18 um long as a compromise between standby leakage and its overdrive at sf, -40 C. At
  0.13 um its overdrive at sf was -0.11 V, and at 2 um the cell leaked 5.9 nA holding 1.
- M5 and M8 settle a1 and a2 within an rf pulse. A wider M8 pulls a2 down by charge injection when rf
  falls (1 um gave 0.46 V of hold level at sf, 0.5 um gives 0.57 V).
- M3 is long so that M2 wins a write, and M1 beats M10 for the same reason.

.. list-table:: Cell figures from the schematic
   :header-rows: 1

   * - figure
     - value
     - run
   * - read current, stored 0, ss -40 C 1.08 V
     - 6.9 uA
     - scratch bench, wordline held 10 ns, bitline at vdd
   * - read current, stored 1, ss -40 C 1.08 V
     - 20 uA
     - same
   * - read current, stored 0 and 1, sf -40 C 1.08 V
     - 10.6 uA, 22.8 uA
     - same
   * - writes of both values at tt, ss -40 C, sf and fs
     - pass
     - same, bitlines driven to the rails, wcb low
   * - cell leakage at ff 85 C 1.32 V, stored 0 and 1
     - 2.4 nA, 2.9 nA
     - scratch transient, supply and bitline currents
   * - Schmitt threshold of d at ss 85 C, rising and falling
     - 0.65 V, 0.50 V
     - DC sweep of d with the loop open

The hold check (benches/hold.sp) closes the loop through M5 and M8 for 20 ns from the wrong rail and
then holds. The overdrive is |Vgs| - |Vth|, where |Vgs| is taken from the held a1 or a2 and the source of
the device, and |Vth| is the gate voltage of a reference device of the same size at 100 nA x W/L and
|Vds| = 50 mV in the same run.

.. list-table:: Hold check (signoff sim signoff/loftra.toml hold --corner C), schematic
   :header-rows: 1

   * - corner
     - hold_a2_v
     - hold_a1_v
     - m11_overdrive_v
     - m10_overdrive_v
   * - tt
     - 0.739
     - 0.468
     - 0.355
     - 0.365
   * - ss
     - 0.658
     - 0.460
     - 0.246
     - 0.243
   * - ff
     - 0.928
     - 0.405
     - 0.664
     - 0.638
   * - sf
     - 0.567
     - 0.456
     - 0.102
     - 0.248
   * - fs
     - 0.617
     - 0.500
     - 0.223
     - 0.156

DICE reference
~~~~~~~~~~~~~~

The reference (xschem/dice12t) is the 12T DICE of Calin, Nicolaidis and Velazco ("Upset hardened memory
design for submicron CMOS technology", IEEE Transactions on Nuclear Science, 1996). Node x1 is pulled up
by a PMOS gated by x2 and pulled down by an NMOS gated by x4, and the other three nodes follow in ring
order. Access devices connect x1 and x3 to bl and x2 and x4 to blb. All lengths are 0.13 um. The total
gate width equals that of the 13T cell (5.85 um), with NMOS storage and access widths equal and PMOS
widths two thirds of them, which gives 0.55 um and 0.36 um (5.84 um on the 5 nm grid).

The 13T cell has 5.14 um2 of gate area and the DICE cell 0.76 um2.

Hand estimate of the upsetting charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate is made for ss, 85 C, 1.08 V, the corner of the charge-ratio row, with the secondary charge
at 0.15 of the primary. A node is struck only where a drain of the matching type collects charge that
moves it away from its stored level, so a stored 0 exposes d, db, a2 and x and a stored 1 exposes d, db
and a1.

Because the loop is open, a strike on d, db or x alone is repaired by M10, M11 or the Schmitt inverter,
and the cell can only flip when M11 (stored 0) or M10 (stored 1) is turned off at the same time. A
secondary charge on a2 or a1 is never removed before the refresh, so the charge that turns the restoring
device off is C x (hold level - turn-off level) with no sink term. The turn-off level is the gate voltage
at which the device carries 0.5 uA, enough to move d by 0.5 V in 10 ns. The charge that carries d across
its Schmitt threshold is C_d times the distance to the threshold plus what the restoring device sinks in
100 ps. The pair charge is the larger of the primary requirement and the secondary requirement divided by
0.15.

The capacitances are AC values at 1 GHz from the schematic plus 0.72 fF of estimated wire on every node.
The levels come from the hold check and DC sweeps at ss, 85 C.

.. list-table:: Assumed values, ss 85 C
   :header-rows: 1

   * - quantity
     - stored 0
     - stored 1
   * - C_d
     - 12.6 fF
     - 11.0 fF
   * - C_a2 (stored 0), C_a1 (stored 1)
     - 2.2 fF
     - 16.8 fF
   * - hold level of a2, a1
     - 0.66 V
     - 0.46 V
   * - turn-off level of M11, M10
     - 0.42 V
     - 0.67 V
   * - distance of d to its Schmitt threshold
     - 0.65 V
     - 0.58 V
   * - restoring current at the threshold
     - 11.6 uA (M11)
     - 2.1 uA (M10)

For the DICE cell the node capacitance is 3.5 fF and the threshold 0.54 V. A pair flips when the
secondary node stays flipped until its followers switch, about 100 ps. A node that holds 1 is restored by
a PMOS (36 uA at half supply) and one that holds 0 by an NMOS (101 uA).

.. list-table:: Upsetting primary charge at ss 85 C, estimate against the search (strike2, schematic)
   :header-rows: 1

   * - cell
     - stored
     - primary, secondary
     - estimate (fC)
     - search (fC)
   * - 13T
     - 0
     - d, a2
     - 9.4
     - 14.6
   * - 13T
     - 0
     - a2, d
     - 55
     - 92.8
   * - 13T
     - 1
     - d, a1
     - 23.5
     - 15.6
   * - 13T
     - 1
     - a1, d
     - 44
     - 41.0
   * - 13T
     - both
     - every other pair
     - 500
     - 38 to 500
   * - DICE
     - 1
     - two nodes that hold 1 (x1, x3)
     - 37
     - 18.6
   * - DICE
     - 1
     - two nodes that hold 0 (x2, x4)
     - 80
     - 25.4
   * - DICE
     - 1
     - neighbours (x2, x1)
     - 500
     - 14.6

The estimate for the 13T cell is within a factor of 1.6. It missed two mechanisms. A strike that
drives db below ground turns on M7 and M8, whose gates are at 0 V, and discharges a2, and a strike that
drives db above vdd turns on M5 and M6 and charges a1. This is why pairs with db or x as primary and d
as secondary flip at 38 to 135 fC. The DICE estimate was too high, because the secondary node is
restored by a device whose gate is itself being driven by the primary node, and for neighbouring nodes
the primary strike turns the restoring device of the secondary node off. With that counted the
neighbour pair needs C x 0.54 V / 0.15 = 12.7 fC, close to the 14.6 fC found.

A DICE cell of equal gate area instead of equal width would be 6.8 times as wide. Its upsetting charge
grows at least in proportion (5.84 um to 6.84 um raised it from 12.7 fC to 16.6 fC), so it would need
about 100 fC and the ratio against it would be about 0.15.

Strike benches
~~~~~~~~~~~~~~

Both strike benches simulate a column slice: the struck cell and a 13T cell of the neighbouring word on
one pair of bitlines, two real row drivers, the pulse generator, precharge, write driver and sense
amplifier, with the bitline, wcb and wordline wire loads and 0.72 fF on every inner node of the struck
cell. Phase inputs come from sources through sg13g2_buf_4. The stored value is written through the write
driver, so a1 and a2 start at the levels that a write leaves. The strike comes 8 ns after the write ends.
Ten nanoseconds later rs makes one rf pulse on the row, and the cell is judged 5 ns after that.

The state of the 13T cell is read from db, the node that the Schmitt inverter drives and that the
refresh copies into a1 and a2, because d can still be on its way back through a weak M10 or M11. The
DICE cell is judged on all four nodes. A run fails on any ngspice error, on a missing or garbled final
value, when the state node lies between 0.3 and 0.7 of vdd, or when the DICE nodes disagree. Recovery is
the time from the strike until d and db are within 10 % of their rails or beyond them. A node that is
still out of its band when the refresh starts is followed through the refresh, otherwise the charge
sharing of the refresh is not counted.

strike1 strikes every exposed node with 60 fC for both values in three ways: held with the 10 ns
refresh, held for 100 us after a1 and a2 strikes, and while the neighbouring word is read, at -0.5,
0.25, 1.0 and 2.5 ns from its rs edge. In the last case the struck word is refreshed by the next access,
40 ns after the neighbour's. This makes 37 runs a corner, about 3 CPU minutes. strike2 bisects each
ordered pair from 500 fC over nine halvings (0.98 fC resolution). A pair that holds at 500 fC scores
500 fC, and a failed run fails the search. The search at one corner takes about 30 CPU minutes.

.. list-table:: strike1 (signoff sim signoff/loftra.toml strike1 --corner C), schematic
   :header-rows: 1

   * - corner
     - upsets
     - runs
     - failed
     - recovery_ns
     - long_hold_recovery_ns
   * - tt
     - 0
     - 37
     - 0
     - 2.82
     - 1.0e5
   * - sf
     - 0
     - 37
     - 0
     - 41.3
     - 1.0e5
   * - fs
     - 0
     - 37
     - 0
     - 41.8
     - 1.0e5

The slowest recoveries at sf and fs are x strikes on a stored 0 during the neighbour's read. The x
strike drives db below ground through M4, db discharges a2 through M7 and M8, and d floats a little
above 0.1 vdd until the next access refreshes a2. After a long hold d stays out of its band until the
refresh (at sf after an a2 strike, at tt and fs after an a1 strike), but every long-hold run holds its
value.

.. list-table:: strike2 (signoff sim signoff/loftra.toml strike2 --corner C), schematic
   :header-rows: 1

   * - corner
     - q13t_fc
     - qdice_fc
     - ratio
     - most sensitive pairs
   * - tt
     - 16.6
     - 16.6
     - 1.00
     - 13T stored 0 d, a2; DICE stored 0 x1, x4
   * - ss
     - 14.6
     - 14.6
     - 1.00
     - same

The ratio misses the specification's 1.3. The 13T cell is limited by the two pairs that the estimate
names: d with a2 for a stored 0 and d with a1 for a stored 1.

Sizing attempts towards the charge ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was judged on the two weakest pairs of the 13T cell at ss, 85 C by the bisection of the
strike library with the slice above, against the DICE search at the matching total width.

.. list-table:: Attempts, schematic, ss 85 C
   :header-rows: 1

   * - attempt
     - change from the cell before
     - stored 0 d, a2 (fC)
     - stored 1 d, a1 (fC)
     - DICE (fC)
     - ratio
   * - 0
     - M3 1 / 1, M10 1 / 1, M5 1 / 1
     - 9.8
     - 9.8
     - 12.7
     - 0.77
   * - 1
     - M3 and M10 1.5 / 1.5
     - 20.5
     - 12.7
     - 16.6 (as attempt 3)
     - 0.77
   * - 2
     - M3 and M10 1 / 2
     - 17.6
     - 9.8
     - 12.7
     - 0.77
   * - 3
     - M3 1 / 2, M10 2 / 1
     - 18.6
     - 16.6
     - 16.6
     - 1.0
   * - 4
     - M3 0.5 / 3, M10 2 / 1, M5 0.5 / 0.5
     - 14.6
     - 15.6
     - 12.7, 14.6 in the full search
     - 1.0

Attempt 0 is the cell that strike2 first scored at 0.77, and attempt 4 is the cell in the schematic. The
row driver, pulse generator and sense amplifier of the slice were revised between the search of attempt 0
and the final search, which moved the DICE result from 12.7 fC to 14.6 fC. Gate
area on d (M3) raises the d, a2 pair, and a wide M10 raises the d, a1 pair because a1 must rise further
before M10 stops restoring d. Width added to the 13T cell is added to the DICE reference as well, and
the DICE charge grows faster than the width, so attempts 1 and 3 gain little. Attempt 4 moves width
from M3 and M5 into M10 at equal total width. Length alone weakens M10 and loses the d, a1 pair
(attempt 2).

Sizing cannot close the gap. The hold level of a1 is about 0.46 V because M5 and M6 pass 0 only down to
their threshold, and M10 stops restoring d near 0.67 V, so a secondary charge of 0.21 V x C_a1 turns it
off. The a2 side has 0.24 V between hold and turn-off at ss. Driving rfb and wlb below ground and rf and
wl above vdd, which the architecture keeps in reserve, would widen both margins to about 0.6 V and
raise the secondary requirement about three times.

Hold without access
~~~~~~~~~~~~~~~~~~~

These cases were run once at sf, -40 C, 1.08 V on the cell in the hold-check setting, with the loop
closed for 20 ns and then open, and 0.72 fF of wire on d, a1 and a2. The transient is 3 ms with steps of
at most 2 us.

.. list-table:: Drift of the dynamic nodes without access, sf -40 C, schematic
   :header-rows: 1

   * - node
     - at 0.1 us
     - at 100 us
     - at 1 ms
     - at 3 ms
     - rate over the first ms
   * - a2, stored 0
     - 0.632 V
     - 0.625 V
     - 0.581 V
     - 0.522 V
     - -51 mV/ms
   * - a1, stored 0
     - 1.227 V
     - 1.128 V
     - 0.968 V
     - 0.798 V
     - -259 mV/ms
   * - a1, stored 1
     - 0.454 V
     - 0.502 V
     - 0.678 V
     - 0.840 V
     - +224 mV/ms

d and db did not move in 3 ms. A stored 1 loses most of the M10 drive after about 1 ms without access,
and a stored 0 keeps M11 above its threshold for about 3 ms, so a word that is never accessed is held by
the charge on d alone.

After 60 fC on a2 of a stored 0 at 100 ns, a2 fell to -1.0 V and came back only by leakage through M7
and M8: -0.07 V at 1 us, 0.03 V at 100 us, 0.09 V at 1 ms and 0.11 V at 3 ms, never above the 0.47 V
threshold of M11. d rose from the leakage of M1 and M10 to 0.03 V at 10 us, 0.23 V at 100 us, 0.60 V at
1 ms and 0.70 V at 3 ms, where db began to fall. Nothing settles within the 100 us hold. The hold of the
strike evaluation leaves d at 0.23 V, below the 0.71 V threshold, and the cell would flip after about
3 ms without access.

Design failures met
~~~~~~~~~~~~~~~~~~~

- The first sizing put gate area on d and a2 in long NMOS devices and leaked 11.6 nA holding 1 at ff,
  85 C, 1.32 V, mostly through the gate of M4 and the channel of M11. The area was moved to PMOS gates and
  the leaking NMOS devices made short.
- With M11 0.13 um long the a2 hold level at sf, -40 C was 0.43 V against a threshold of 0.53 V. M11
  was lengthened to 0.18 um and M8 narrowed.
- A 60 fC strike on a1 of a stored 1 at tt flipped the cell while a1 and a2 were set by a refresh alone,
  because a 0.6 ns rf pulse left a1 at 0.84 V. The benches now set the value by a write, as a real word
  is.
- Exponential sources set no breakpoints in ngspice. In the 100 us hold a step of 100 ns jumped over
  the strike, and the first long-hold results showed no disturbance. A zero-valued PWL source on the
  struck node now forces time points through the pulse.
- Near its threshold a pair strike leaves d floating between the rails after the refresh while db holds
  the old value. Judging d as well as db failed six searches at tt. The state is now read from db.

Column periphery
----------------

Design
~~~~~~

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
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~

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
~~~~~~~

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
~~~~~~~~~~~~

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

Decoder, pulse generator and sequencer
--------------------------------------

Row decoder
~~~~~~~~~~~

The decoder (spice/decoder.sp) contains two predecoders and 16 row drivers.
The low predecoder turns a1 and a0 into pl0 to pl3, the high one turns a3 and a2 into ph0 to ph3, and row r = 4h + l is driven from pl(l) and ph(h).
Each predecoder has input inverters for the complements and four NAND2 gates with output inverters, so exactly one p line is high for each input code.
The ten lines that run along the row drivers (pl0 to pl3, ph0 to ph3, wl_en and rfp) carry the decoder_wire load of the wire-load file, which must be included with the decoder.
The wordline wires themselves belong to the array rows and are not in the decoder.

A row driver gates wl_en with pl and ph in a NAND3 and drives wl from one inverter whose PMOS source sits on wl_en, so that it has no voltage across it in standby (sizes and the reason are in the leakage section below).
wlb comes from a small predriver and its own inverter, so it falls about one stage after wl rises.
A second NAND3 gates rfp with the same pl and ph and makes rf and rfb the same way, so only the accessed word is refreshed.
wl_en and rfp sit at the top of their NAND3 stacks because they arrive last.

.. list-table:: Row driver ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - pl, ph
     - in
     - predecoded lines of the low and high address pairs
   * - wl_en
     - in
     - wordline clock
   * - rfp
     - in
     - refresh pulse from the pulse generator
   * - wl, wlb
     - out
     - wordline and its complement, wl high on the selected row
   * - rf, rfb
     - out
     - refresh line and its complement, rf high on the selected row during rfp
   * - vdd, vss
     - supply
     -

Pulse generator
~~~~~~~~~~~~~~~

The pulse generator makes one rfp pulse for each rising edge of rs.
rs passes through three inverters with 1 um channels, whose delay sets the pulse width, and two short inverters that square the slow delayed edge.
A NAND2 of rs and the delayed complement, followed by an output inverter (PMOS 3 um, NMOS 1.5 um), drives rfp into the 16 row drivers.
The falling edge of rs ends any pulse at once, so no pulse is made on it.
One instance serves the macro.

Sequencer
~~~~~~~~~

The sequencer (rtl/sequencer.sv) counts the eight ticks of an access.
Idle and tick 7 behave alike, so the 3-bit counter rests at 7 between accesses and reset puts it there.
An access starts on a rising clk edge at which req is high and the counter is at 7, and we is sampled on the same edge.
Every output is a flip-flop whose input is decoded from the next state, so the outputs change only on clock edges and carry no glitch.
rst_n clears every output flop, which leaves precharge on (pre_n low).

.. list-table:: Outputs by tick (after the start edge)
   :header-rows: 1

   * - tick
     - pre_n
     - rs (read)
     - wl_en
     - wen (write)
     - se (read)
     - busy
   * - idle, 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
   * - 2
     - 1
     - 1
     - 1
     - 1
     - 0
     - 1
   * - 3
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - 4
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
   * - 5, 6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1

`bash scripts/synth.sh` maps the sequencer with Yosys to the kit's standard cells at the typical Liberty corner and writes build/rtl/sequencer.v and build/rtl/sequencer.spice.
The SPICE subcircuit has the ports clk rst_n req we pre_n wen rs wl_en se busy vddl vss.
scripts/logic_spice.py writes it from the Yosys JSON netlist and takes each cell's pin order from the kit's SPICE library, with VDD on vddl and VSS on vss.
It fails on a pin that is missing, a constant that is not from a tie cell, or a tie cell that drives nothing.
The mapped design has 28 cells (10 sg13g2_dfrbpq_1 flip-flops) and 655 um2 of cell area.

Phase buffers
~~~~~~~~~~~~~

The sequencer runs on vddl and its outputs leave through kit buffers on vdd (spice/phase_buffers.sp).
Both supplies have the same voltage at every corner, so no level shifter is needed.

.. list-table:: Phase buffers
   :header-rows: 1

   * - line
     - cell
     - load
   * - pre_n
     - sg13g2_buf_2
     - 16 precharge and equalise blocks
   * - wen
     - sg13g2_buf_4
     - 16 write drivers
   * - se
     - sg13g2_buf_8
     - 16 sense amplifiers
   * - wl_en
     - sg13g2_inv_4 and a drawn inverter (PMOS 24/0.18 um, NMOS 8/0.13 um)
     - 16 row drivers, and the selected wordline through its driver's PMOS
   * - rs
     - sg13g2_buf_1
     - the pulse generator

Results
~~~~~~~

All figures are from the schematic, in scratch ngspice testbenches that are not part of the project, and from the first sizing, before the leakage changes described in the leakage section; the row timing after those changes is given there.
The pulse testbench drives rs and wl_en through the phase buffers with 80 ps edges, rs rising 5 ns before wl_en as in the access sequence, and reads row 15 after row 0.
Row 15 carries 16 cell13t instances and the wordline wire load, with the bitlines held at vdd.
The decode testbench loads rows 0 and 15 with 16 cells each and the other rows with kit devices of the same gate area, and steps through all 16 addresses.
Widths and delays are taken at vdd/2, rise and fall times from 10 to 90 percent.

.. list-table:: Pulse generator and row driver
   :header-rows: 1

   * - corner
     - rfp width (ns)
     - rf width (ns)
     - rfb width (ns)
     - rf end to wl rise (ns)
     - wl rise (ps)
     - wl_en to wl (ps)
   * - tt 1.2 V 25 C
     - 1.06
     - 1.17
     - 1.30
     - 3.48
     - 120
     - 174
   * - ss 1.08 V 85 C
     - 1.62
     - 1.80
     - 2.01
     - 2.63
     - 178
     - 276
   * - ff 1.32 V 85 C
     - 0.99
     - 1.07
     - 1.14
     - 3.69
     - 94
     - 129
   * - sf 1.08 V -40 C
     - 1.05
     - 1.24
     - 1.26
     - 3.44
     - 133
     - 225
   * - fs 1.08 V -40 C
     - 1.06
     - 1.17
     - 1.43
     - 3.32
     - 149
     - 226

The rfp width must lie between 0.5 and 3 ns and the pulse must end at least 1 ns before wl rises.
The wl rise must stay under 150 ps at tt with the 16-cell load.

The decode testbench at tt found exactly one row selected for every address, with wl above 0.9 vdd and wlb below 0.1 vdd on the selected row while wl_en is high, rf above 0.9 vdd and rfb below 0.1 vdd on it during rfp, and every other row at its idle levels within 0.1 vdd through the whole access (16 addresses, 0 errors).

The synthesised sequencer was simulated at tt at transistor level, with the kit's cell netlists, a 200 MHz clock through sg13g2_buf_4 and its outputs through the phase buffers into lumped line loads.
Its outputs were sampled in the middle of every tick of 48 clock cycles and compared with the tick table above (0 mismatches).
With req held high, reads and writes alternated and started exactly 40 ns (8 ticks) apart, and a single request from idle started on the next edge.
clk to wl_en is 176 ps at the flip-flop and 301 ps after the buffer.

Design notes
~~~~~~~~~~~~

The operating point of the first pulse testbench failed at sf and fs (-40 C) with "timestep too small".
Nodes a1 and a2 of a holding cell touch only drains of off devices and the gates of M10 and M11, so they float in DC and the solver cannot place them at cold.
The testbenches now set d, db, a1, a2 and x of every cell with .ic to the stored value, and every corner converges.
Any macro bench that holds cells needs the same initial conditions.

Icarus does not support the SystemVerilog inside operator, so the output decode uses plain comparisons.

The Yosys write_spice backend lists cell pins in Liberty order and omits the supply pins, which does not match the kit's SPICE subcircuits.
The SPICE netlist is therefore written from the JSON netlist with the kit's own pin order.

Periphery standby leakage
-------------------------

Design
~~~~~~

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
~~~~~~~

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
~~~~~~~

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

Macro
-----

Macro benches
~~~~~~~~~~~~~

The macro benches (rw, access, power) simulate spice/macro_critical.sp: rows 14 and 15 with all 16
columns, column 15 with all 16 cells, the decoder with its 16 row drivers, the pulse generator, the
phase buffers and the synthesised sequencer on vddl. The other cells appear as lumped load devices
on the bitlines (spice/cell_loads.sp, bitline_load) and on the lines of rows 0 to 13
(wordline_load). The critical-path subcircuit holds 2301 transistors, counted in the netlist of CI
run ci-b2f737e. The standby bench simulates the whole array,
spice/macro.sp. Inputs come from PWL sources through kit buffers on a bench supply, so their
current is not counted, and every dout drives a kit buffer and 7 fF of wire.

Each bench's stimulus and its expected data come from one access schedule in
scripts/measure_macro.py, from which scripts/stimulus.py writes the sources at build time. The
measurement reads the ASCII raw file that the deck writes and fails on a missing signal, a
truncated or garbled file, or a read without a dout edge in its own window.

Design failures
~~~~~~~~~~~~~~~

The operating point of the macro benches failed at ss, sf and fs, -40 C, with "timestep too
small". Nodes a1 and a2 of a holding cell touch only off drains and gates, so they have no DC
solution, and at -40 C the transient operating point did not converge either. Every cell and every
sense amplifier's output latch now starts from .ic at the levels that a write leaves (d, db, a1,
a2 and x), written by scripts/stimulus.py, and the runs converge at every corner tried.

The first rw run at tt took 17.5 CPU minutes because the deck's `tran 20p` capped the time step at
20 ps over 330 ns. With a 100 ps cap the rw run at sf took 12.0 CPU minutes and gave the same
figures as far as they were compared (errors 0 at both).

The standby leakage at ff, 1.32 V, 85 C was 2.36 uA against the 1 uA limit (signoff sim standby
--corner ff, schematic). The array gave 0.58 uA, the periphery 1.47 uA and the sequencer 0.31 uA,
against a budget of 450, 300 and 150 nA. The periphery was dominated by the drivers whose 0.13 um
devices are off with the full supply across them in standby. After the changes of the leakage
section the same bench gave 1.57 uA (array 0.79, periphery 0.47, sequencer 0.31 uA). The row
stays unmet and is on the pending list, because the cell itself leaks 2.9 nA holding 1 against its
1.75 nA share.

