Design notes
============

Runs named by a commit that is not in this repository's history (50ee247, 84fb2e7, 91ff455,
92324f0, 8ff120b, 9bf2c94) were made on work that did not land then; that work was committed again,
whole, as commit 132d29f.

These notes give the sizing of each block, the hand estimates made before the strike search, and
each design failure met, with its cause and fix. Every figure names the run that made it and comes
from the schematic with estimated wire loads, unless it says that the drawn cell was extracted. The device table against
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
     - 0.15 / 0.5
   * - M3
     - 0.5 / 3
     - M6, M7
     - 0.3 / 1
   * - M4
     - 0.3 / 0.3
     - M8
     - 0.15 / 0.5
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
     - C1 (MIM, d to vss)
     - 2.8 x 2.8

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
- C1 is a MIM capacitor of about 12 fF from d to vss. It raises the charge that a shared strike must
  bring to carry d across the Schmitt threshold, adds no gate width and no gate leakage, and lies above
  the cell between Metal5 and TopMetal1. The cell stays at 13 transistors.
- M5 and M8 were reduced from 0.5 / 0.5 and 0.5 / 1 um to 0.15 / 0.5 um, because every refresh pulse
  charges their gates in all 16 rows. The boosted rf and rfb lines still settle a1 and a2 within an
  access pulse at the fast and typical corners.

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

The hold check of the first circuit (the table below) closed the loop through M5 and M8 for 20 ns
from the wrong rail and then held, with the unboosted row driver. benches/hold.sp now reads the levels
after a flipping write and after a read instead, and its results are in the Refresh section. The
overdrive is |Vgs| - |Vth|, where |Vgs| is taken from the held a1 or a2 and the source of the device, and |Vth| is the gate voltage of a reference device of the same size at 100 nA x W/L and
|Vds| = 50 mV in the same run.

.. list-table:: Hold check of the first circuit (CI run ci-b2f737e and hold --corner C at that commit), schematic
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
gate width equals that of the 13T cell (5.55 um), with NMOS storage and access widths equal. The PMOS
widths were first two thirds of them, 0.52 um and 0.35 um (5.56 um on the 10 nm steps used), and are
now twice the NMOS width, 0.35 um and 0.69 um, the strongest ratio of the width sweep (section DICE
width ratio below). From
the narrowing of M5 and M8 to 0.15 um until the widening of M11 and M9, the reference kept the 5.85 um
of the earlier 13T cell (0.55 and 0.36 um) while the 13T cell had 5.15 um, which made the reference
stronger than the rule asks. The strike2 search at ss on the schematic gave 13.8 fC for that
reference and 13.3 fC at 5.56 um.

The 13T cell has 4.61 um2 of gate area and the DICE cell 0.72 um2.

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
about 100 fC and the ratio against it would be about 0.15. strike2 now searches that cell (Strike
benches below): it found 71.2 fC and a ratio of 0.36, so the estimate was pessimistic by a factor
of 2.4.

Strike benches
~~~~~~~~~~~~~~

Both strike benches simulate a column slice: the struck cell and a 13T cell of the neighbouring word on
one pair of bitlines, two real row drivers, the pulse generator, the refresh pulse generator,
precharge, write driver and sense amplifier, with the bitline, wcb and wordline wire loads and 0.72 fF
on every inner node of the struck cell. Phase inputs come from sources through sg13g2_buf_4.

Each command first simulates the refresh timer alone at the corner from a supply ramp and takes its
interval, leaving out the first interval after the ramp. Then, once per stored value, a level run
writes the neighbour and the struck word through the write driver, reads the struck word (its rfp
pulse), and leaves the slice for one rfa tick and one whole interval, with the tick replayed from a
source at the timer's interval. The level of every node at the end is recorded, and every strike run
starts from those levels by .ic (without uic) and checks that the cell nodes and bitlines start within
10 mV of them.

Every node and every pair is struck at two times: 10 ns before a refresh, and right after an rfa
pulse, so that the cell floats a whole interval before the next refresh. The 13T cell is judged 5 ns
after the refresh that follows the strike, on d and db, once both are outside 0.3 to 0.7 of vdd. A run
still inside that band is extended by one interval at a time, twice at most, and a run that never
leaves it fails. The DICE reference has no refresh and is judged 15 ns after the strike. A run fails on
any ngspice error or a missing or garbled final value, and a failed run fails the bench.

strike1 strikes every exposed node with 60 fC for both values, at the two hold times, at five points
through an rfa pulse (10 and 5 ns before it, its start, its middle and its end) and at five points
through a neighbour's rfp pulse. These are counted in upsets: 70 runs a corner. recovery_ns is the
worst time for d and db to come back within 10 % of their rails and stay there for 2 ns, over the
counted runs. off_rail_v is the furthest that d or db stands from its own rail when the refresh after
the strike starts, which shows a node that the strike left floating. Four more
points inside the struck word's own access (rfp start and middle, wordline start and end) no row
judges; they run as `make strike1-access` (the bench strike1_access, `scripts/strike1.py access`),
which prints access_window_upsets and access_recovery_ns, 28 runs a corner. They left CI to keep it
within its CPU budget.

The strike runs of strike1 run at the simulator's default relative tolerance, 1e-3, and the level
runs that they start from at the configuration's 1e-4. At tt the 70 counted runs gave the same state
in every run at both tolerances, the recovery times moved by 0.07 ns at most, and recovery_ns went
from 6.025 to 6.052 ns, while the bench took 6.62 CPU minutes against 11.68 for the 98 runs at 1e-4
(signoff sim signoff/loftra.toml strike1 --corner tt at commit 132d29f and with the change of commit
eca4446, drawn cell extracted, periphery schematic). strike2 keeps 1e-4, because it bisects to 0.1 fC.

.. list-table:: Access window, make strike1-access at commit eca4446 (drawn cell extracted, periphery schematic), 28 runs a corner
   :header-rows: 1

   * - corner
     - access_window_upsets
     - access_recovery_ns
     - interval_us
     - CPU minutes
   * - tt
     - 4
     - 9.99
     - 51.59
     - 3.69
   * - ss
     - 5
     - 10.99
     - 33.31
     - 3.64
   * - ff
     - 4
     - 10.05
     - 31.51
     - 3.42
   * - sf
     - 4
     - 15.68
     - 64.44
     - 2.96
   * - fs
     - 7
     - 13.46
     - 38.20
     - 3.61

In CI run ci-e76352d (drawn cell extracted, M11 and M9 0.3 um wide) strike1 gave 4, 3, 3, 5 and 5
upsets in 70 runs at tt, ss, ff, sf and fs, 19 of them at the start or middle of the rfa pulse and 1
at 5 ns ahead of it. Its recovery times missed the 10 ns single-strike budget at ss (10.00 ns) and sf
(64432.84 ns), for two causes.

- A d strike on a stored 0 is undone by M11 and M9 in series alone, and db follows through the long
  M3 once d has fallen. At sf, -40 C, with a2 at 0.81 V, this took 13.6 to 14.95 ns, and 9.64 to
  10.00 ns at ss. Scratch copies of run neighbour4_0_d of the CI run of commit 29e5343, with a second
  device pair in parallel with M11 and M9, gave these times for d and db together:

  .. list-table:: Recovery of a d strike on a stored 0 with M11 and M9 widened (scratch, extracted cell)
     :header-rows: 1

     * - corner
       - 0.3 um
       - 0.5 um
       - M3 doubled instead
     * - tt
       - 6.03
       - 1.77
       -
     * - ss
       - 9.69
       - 5.93
       - 3.66
     * - sf
       - 14.91
       - 5.87
       - 2.99
     * - fs
       - 7.50
       - 4.15
       -

  M9 alone at 0.6 um gave 8.88 ns at ss and 13.79 ns at sf, because M11 sets the current. Doubling M3
  doubles its gate current into d, which is what d of a stored 0 drifts by when M11 is off (below),
  and the strike2 search at ss with it stopped on a time step too small in a kit buffer of the slice,
  so it was not kept. M11 and M9 are now 0.5 um wide. Their off current with d at 1.32 V and a2 at
  ground rises from 1.34 to 2.08 nA at ff 85 C (operating point of the pair alone), about 0.19 uA more
  standby for a macro of stored ones.
- A db strike on a stored 0 right after a refresh takes db to -1.0 V. M7 and M8, whose gates are at
  ground, then conduct and pull a2 from 0.81 to 0.05 V, where it stays until the next refresh. d and
  db are back on their rails within 3 ns, but with M11 off d is held by its capacitance alone and
  drifts up by 1.7 mV/us, to 0.112 V at the refresh 64.4 us later, just past 10 % of vdd (scratch rerun
  of run after_0_db of the same CI run, sf, -40 C). The cell holds, and the refresh restores a2. This
  is the floating of design review R6, not a slow recovery, so recovery_ns now ends once d and db have
  stayed in their bands for 2 ns, and off_rail_v gives the level at the refresh. The same deck at 85 C
  took a1 and a2 to 0.58 V, and d stayed below 0.15 V.

With M11 and M9 at 0.5 um (drawn cell extracted), `signoff sim signoff/loftra.toml strike1 --corner
sf` gave recovery_ns 4.864 ns (run neighbour3_0_d), off_rail_v 0.1124 V (run after_0_db) and 5 upsets,
all inside the rfa pulse. On the schematic, the same change raised the charge ratio at ss from 1.580
to 1.609 against the 5.85 um reference (1.669, 22.2 against 13.3 fC, against the reference at its
equal width of 5.56 um), and kept the hold overdrive of M11 at ss at 0.31 V and
cellrw at 0 errors in 80 samples (`signoff sim signoff/loftra.toml BENCH --corner ss --schematic` for
strike2, hold and cellrw).

.. list-table:: strike1 in CI run ci-fa44e7d (drawn cell extracted, M11 and M9 0.5 um), 70 runs a corner
   :header-rows: 1

   * - corner
     - upsets
     - recovery_ns
     - slowest run
     - off_rail_v
     - furthest run
   * - tt
     - 2
     - 3.35
     - rfa2_0_db
     - 0.048
     - after_0_db
   * - ss
     - 5
     - 5.40
     - neighbour3_0_d
     - 0.150
     - rfa1_0_d
   * - ff
     - 2
     - 3.56
     - rfa2_0_db
     - 0.039
     - after_1_a1
   * - sf
     - 5
     - 4.86
     - neighbour3_0_d
     - 0.112
     - after_0_db
   * - fs
     - 5
     - 4.01
     - neighbour0_0_d
     - 0.059
     - neighbour0_0_x

The single-strike recovery budget of 10 ns is met at every corner. The largest off_rail_v, at ss, is a
d strike 5 ns ahead of the rfa pulse, whose db is still coming back when the pulse starts. The cell
holds in that run. Every upset is inside the rfa pulse, the case of the Partial refresh section.

An upset inside the word's own access is a strike during the read of that word, while its wordline
connects d and db to the precharged bitlines; the specification's single-node row names a holding
cell, and these are printed apart.

strike2 scans every ordered pair at both strike times on a coarse grid of 21 charges from 2 to
500 fC, then bisects to 0.1 fC the pairs whose bracket starts below 1.3 times the lowest upsetting
charge, in each cell. Every pair's bracket is printed. ratio_equal_cap repeats the search on the
weakest DICE pair with the cell's MIM capacitor added to each of x1 to x4, and ratio_equal_area on
the same pair of a DICE whose widths are all scaled by the ratio of the two cells' gate areas (W x L
of every MOS of each netlist), with every length still 0.13 um. A unit test shows that two
pairs 0.3 fC apart that share a coarse bracket come out different after the fine bisection.

strike2 at ss on commit 32b5ef0 (`STRIKE_WORKERS=3 signoff sim
signoff/loftra.toml strike2 --corner ss`, drawn 13T cell extracted, DICE schematic) gave:

.. list-table:: Charge ratio against three DICE references, ss, 1.08 V, 85 C
   :header-rows: 1

   * - reference
     - gate area (um2)
     - weakest pair
     - upsetting charge (fC)
     - ratio of 25.6 fC to it
   * - DICE of equal total width (the specification's)
     - 0.723
     - stored 0, x1 then x4
     - 13.3
     - 1.925
   * - same, with the 13T cell's 2.8 x 2.8 um MIM on each node
     - 0.723
     - stored 0, x1 then x4
     - 51.6
     - 0.496
   * - same, widths scaled 6.37 times to the 13T cell's 4.605 um2
     - 4.605
     - stored 0, x1 then x4
     - 71.2
     - 0.360

The bracket of the equal-area pair was (71.1, 71.2) fC. The 13T cell's margin over DICE comes from
its MIM capacitor and its long devices, which a DICE of the same gate area or added capacitance would
also have. The run took 19.84 CPU minutes.

The tables below are from the first circuit, before the refresh path, with the 37-run plan of that
time.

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

DICE width ratio
^^^^^^^^^^^^^^^^

`make dice-sweep` (bench dice_sweep, scripts/dice_sweep.py) repeats the DICE search of strike2 at ss
with the reference resized to other PMOS to NMOS width ratios. Every point keeps the reference's total
gate width of 5.56 um and its 0.13 um lengths, and its eight NMOS devices, storage and access, share
one width. Each ordered pair of both stored values is searched with the secondary charge at 0.15 of
the primary, and the weakest pair gives the point's upsetting charge. The ratios come from
DICE_RATIOS (0.4, 0.5, 1.0 and 1.5 unless set), and the reference as drawn is searched in the same
run.

The rows from 0.40 to 1.50 below are from `DICE_RATIOS="0.4 0.5 1.0 1.5" STRIKE_WORKERS=1 signoff sim
signoff/loftra.toml dice_sweep --corner ss --out build/dice-sweep`, the command of make dice-sweep,
at commit 61a6ba8, in 15.5 CPU minutes. The rows at 2.00 and 3.00 are from `DICE_RATIOS="2.0 3.0"
STRIKE_WORKERS=1 signoff sim signoff/loftra.toml dice_sweep --corner ss --out build/dice-sweep-wide`
at commit f6e5248, in 9.45 CPU minutes. Both runs gave the reference the 13.3 fC of strike2.

.. list-table:: DICE against its width ratio, ss, 1.08 V, 85 C, DICE schematic, neighbouring 13T cell extracted
   :header-rows: 1

   * - PMOS to NMOS width
     - PMOS width (um)
     - NMOS width (um)
     - weakest pair
     - upsetting charge (fC)
     - 25.6 fC over it
   * - 0.40
     - 0.232
     - 0.579
     - stored 0, x1 then x4
     - 12.8
     - 2.00
   * - 0.50
     - 0.278
     - 0.556
     - stored 0, x1 then x4
     - 12.9
     - 1.98
   * - 0.673, the reference
     - 0.35
     - 0.52
     - stored 0, x1 then x4
     - 13.3
     - 1.92
   * - 1.00
     - 0.463
     - 0.463
     - stored 0, x1 then x4
     - 14.2
     - 1.80
   * - 1.50
     - 0.596
     - 0.397
     - stored 0, x1 then x4
     - 15.3
     - 1.67
   * - 2.00
     - 0.695
     - 0.348
     - stored 0, x1 then x4
     - 16.0
     - 1.60
   * - 3.00
     - 0.834
     - 0.278
     - stored 0, x2 then x3
     - 16.0
     - 1.60

Each weakest pair has three mirror images with the same bracket (for x1 then x4: stored 0, x3 then x2,
and stored 1, x2 then x1 and x4 then x3). The last column divides the 25.6 fC of the extracted 13T
cell in CI run ci-820fcf6 by each charge. strike2 itself was not run at the other ratios.

Every ratio above the reference's makes DICE stronger. The charge rises to 16.0 fC at 2.0 and stays
there at 3.0, where the pair of x2 then x3 takes over as the weakest, so the strongest reference of
this sweep lies from 2.0 to 3.0 and would set the charge ratio near 1.60. Ratios between 2.0 and 3.0
were not searched.

The reference was then moved to the ratio of 2.0, with every PMOS at 0.69 um and every NMOS at 0.35 um
on the 5 nm grid (total 5.56 um), because the plan moves the reference to any ratio that makes DICE
stronger. The charge_ratio row and the equal-area and equal-capacitance comparisons of strike2 are
judged against this reference from then on.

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

Refresh
-------

Design
~~~~~~

A word that is never accessed keeps its data only while a1 and a2 hold their charge, so the macro
refreshes every word at a fixed interval from its own timer. The refresh timer (xschem/refresh_timer)
makes one tick per interval, the refresh pulse generator (xschem/refresh_pulse_generator) turns each
tick into one rfa pulse, and every row driver pulses its rf and rfb lines for rfa as it does for the
access pulse rfp on the selected row. The sequencer raises rs in ticks 5 and 6 of a write, so a written
word is refreshed once its wordline is down and starts its hold from boosted levels.

The timer is a PMOS self-cascode current reference (M1 to M4, 0.15 / 100 um and a weak-inversion pair
with a width ratio of 8) whose current charges a 4.05 x 4.05 um MIM ramp. A source follower and a long
PMOS detector trip when the ramp is about two PMOS Vsg below vdd, which partly offsets the drift of the
reference with temperature. A latch makes the trip regenerative so that no stage idles near its
threshold, and a long PMOS sets the width of the tick, about 3 ns. Every node that is biased by nA is
held by a long or stacked device or by a keeper. A start-up branch injects current into the mirror
until the reference runs.

The refresh pulse generator detects the rising tick, sets a NAND latch and resets it through five
1.5 um long inverters, so the rfa width does not depend on the tick width. Its output stage (two 40 um
PMOS in series and a 4 um NMOS) drives the rfa inputs of the 16 row drivers and the decoder wire.

In the row driver, rf is first pulled to vdd from the enabling line (rfa or the gated rfp) and rfb to
ground. A level detector on rf then turns the supply devices off and kicks a 3.2 x 3.2 um MIM capacitor
on each line, rf up and rfb down. The lines are released only after each kick has been taken back,
because a line restored while it is still kicked is driven past the opposite rail. M5 and M8 of the
cell were reduced to 0.15 / 0.5 um, because every rfa pulse charges the rf and rfb gates of all 16
rows.

A kicked line is held only by its capacitor, and an rfa pulse can meet an access of its own row,
because the timer is asynchronous to the clock. In the drawn cell rf runs beside wl and rfb beside wlb
(1.29 and 1.26 fF a cell), and a written word swings db under the gates of M5 and M8, so the edges of
an access would carry a floating kicked line far past the gate rating. The row is therefore armed
before its wordline rises. The phase buffers raise wl_arm at the wordline clock edge and wl_en, which
sources the wordline, three delay cells later (sg13g2_dlygate4sd3_1), and both fall together at the
end of the wordline. In each row a NAND3 of wl_arm, pl and ph (M77 to M82) makes the row select sel
through M64 and M65. sel holds n2 low through M59, which takes a kick back through n3 and makes no
new one, and turns on M50 through M60 and M55 through M61, so rf is driven from en and rfb from en_n
while the row is armed. A kick in place at the clock edge is taken back within the three delay cells,
so the wordline rises on time and keeps its full width. M62 and M63, in series with the wl and wlb
drivers, are held off by hold, a buffer of en_d that only the addressed row makes (M66 to M73), until
the kick has been taken back, as a guard should a kick outlast the delay. A pulse that starts while
the row is armed kicks it once the wordline has fallen. M74 pulls the M55 gate high as soon as en
falls, so a pulse that ends with no kick in place cannot lift that gate past vdd as en_n rises under
it.

The largest voltage between the gate and any terminal of the row driver's devices and of M5 and M8
is judged at every corner against the 1.65 V rating of the process specification, in lone pulses by
the pulse bench (gate_rating_pulse) and with rfa pulses that span the wordline edges of reads and
writes of word 15 by the overlap bench (gate_rating_overlap). Every device of the row driver is
judged in the overlap bench. The pulse bench names M50 to M57, M31 and M32, and M83 shares its gate
and drain with M52. Both reads of the overlap bench returned their words at every corner.

.. list-table:: Gate stress and row driver, .ci/run on commit 24a68d6, stopped before its end (pulse and overlap benches; drawn cell extracted, periphery schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - lone pulses, largest gate voltage (V)
     - 1.471
     - 1.345
     - 1.568
     - 1.330
     - 1.324
   * - rfa meeting accesses, largest gate voltage (V)
     - 1.458
     - 1.277
     - 1.554
     - 1.488
     - 1.325
   * - device carrying it
     - M61
     - M41
     - M61
     - M62, M63
     - M41
   * - rf peak, rfb lowest in the overlap bench (V)
     - 1.291 / -0.231
     - 1.119 / -0.161
     - 1.430 / -0.210
     - 1.162 / -0.103
     - 1.148 / -0.105
   * - energy of one rfa pulse (pJ)
     - 5.90
     - 4.69
     - 8.04
     - 4.79
     - 4.52
   * - row driver leakage, idle / addressed (nA)
     - 2.3 / 9.6
     - 2.5 / 10.8
     - 10.4 / 23.1
     - 1.5 / 7.0
     - 1.6 / 7.7

The timer's reference node stalls ngspice's gear integration when the trip latch fires. The benches
that contain the timer run it at first order with a tight charge tolerance and a 1e13 ohm shunt on
every node (`.option maxord=1 chgtol=1e-16 itl4=100 rshunt=1e13`) and steps of at most 20 ns. The
shunt draws 0.13 pA from a node at 1.32 V. A macro run across several intervals would take every step
at that size, so the retention and standby benches simulate the timer alone at the corner first and
replay its tick, at the interval and width it gave, through a kit buffer into the macro core. The
refresh pulse generator, the row drivers and the array stay real in those runs. The rw, access and
power benches contain the timer itself.

Results
~~~~~~~

The timer ticks at every corner and temperature end, but its period does not follow the drift of a1
and a2. It stays between 26 and 82 us, so the refresh costs the same power at the slow corners, where
the drift is slowest. In three mismatch samples at tt (--samples 3) it gave 8.2 us, 70.1 us and, in
one sample, no second tick at all. The minimum-size mirror stacks carry about 40 % current error, and
the reference current depends exponentially on the margin between the self-cascode ratios. The
mismatch failure is open and on the pending list.

Nine attempts at a timer that ticks in every mismatch sample are recorded here, all on the schematic
(`signoff sim signoff/loftra.toml timer --corner C`, with `--samples 20` at tt for the last). Scratch
operating-point decks with mismatch on one group of devices at a time showed that the ratio of the h
copy (M9 to M12) to the mirror diode (M5 to M8) sets the pair voltage at x, and the current moves by
about 13 % per mV of it. The h copy alone spread the ramp current from 0.021 to 0.52 nA over 12
seeds, the diode from 0.27 to 2.8 nA, every PMOS together from 0.25 to 0.54 nA.

- Long NMOS mirrors (four 0.15 / 20 um devices a leg) and larger PMOS narrowed the spread to 0.24 to
  0.39 nA, but 60 um2 of gate on gn drains through a diode of under 1 nA, so the reference was still
  settling at 80 us, and the bench's ticks fell into the start-up burst (intervals of 0.03 to 1.7 us).
- Long NMOS alone, or larger PMOS alone, settled as slowly. A weaker start-up device did not start the
  reference within 80 us at 0.15 / 60 um, because the loop gain near zero current is barely above 1.
- Deeper stacks of short NMOS (8 x 0.3 / 0.13 um, 16 x 0.6 / 0.13 um) did not narrow the spread at all.
- One 0.15 / 20 um device a leg (0.25 to 0.65 nA) settled, but at ff 85 C the long-channel threshold
  of about 0.1 V let gn fall to 27 mV, below four thermal voltages, and the copies carried 2.2 times
  their current. Legs of 0.15 / 0.5 and 0.15 / 1 um did the same.
- A pair ratio of 32 spread the current from 2.4 to 16 nA.
- A split mirror, with gn carrying only the diode and the h copy (4 x 0.15 / 12 um each) and a second
  short diode for the other loads, ticked at least twice in all 20 samples at tt -40 C, with
  intervals of 35.5 to 98.9 us in 16, but four samples had no fourth tick within 300 us. Without
  mismatch its interval ran from 0.19 us (ss -40 C, in the start-up burst) to 90.7 us (ff -40 C),
  against 26 to 82 us for the present timer.

None was better than the present timer, so the schematic was left as it was. A next cut needs a pair
ratio set by one well-matched pair with little gate area on its node and a start-up with a bounded
overshoot, for example a cascoded long mirror on the diode and the h copy only, or the pair moved to
PMOS, whose matching is better in this kit.

.. list-table:: Refresh timer (signoff sim signoff/loftra.toml timer --corner C --at temp=T, bench of commit 9bf2c94 with the interval from ticks 4 to 6), schematic
   :header-rows: 1

   * - corner
     - temp (C)
     - vdd (V)
     - first tick (us)
     - interval (us)
     - current (nA)
     - tick width (ns)
   * - ff
     - 85
     - 1.32
     - 10.95
     - 30.19
     - 9.80
     - 3.15
   * - ff
     - -40
     - 1.32
     - 18.56
     - 81.87
     - 2.70
     - 2.31
   * - tt
     - 85
     - 1.2
     - 15.68
     - 34.67
     - 5.31
     - 3.81
   * - tt
     - 25
     - 1.2
     - 17.61
     - 50.28
     - 3.19
     - 3.36
   * - tt
     - -40
     - 1.2
     - 15.23
     - 59.37
     - 2.66
     - 2.85
   * - ss
     - 85
     - 1.08
     - 19.13
     - 29.81
     - 4.44
     - 5.58
   * - ss
     - -40
     - 1.08
     - 11.99
     - 35.12
     - 2.93
     - 4.40
   * - sf
     - 85
     - 1.08
     - 11.83
     - 34.47
     - 5.35
     - 4.94
   * - sf
     - -40
     - 1.08
     - 16.95
     - 66.33
     - 2.08
     - 3.78
   * - fs
     - 85
     - 1.08
     - 8.12
     - 27.05
     - 5.58
     - 4.28
   * - fs
     - -40
     - 1.08
     - 15.92
     - 38.32
     - 2.88
     - 3.36
   * - ff
     - 85
     - 1.08
     - 7.25
     - 25.76
     - 8.94
     - 4.03
   * - ss
     - -40
     - 1.32
     - 17.09
     - 58.93
     - 2.83
     - 2.73

The two crossings at the bottom of the table (ff 85 C at 1.08 V and ss -40 C at 1.32 V) are the only
crossings run so far.

The lowest overdrive and the restore margins of the next table come from the refresh bench, which
pulses rfa on one cell at an interval of 50 us at ff, 140 us at tt and 300 us at ss, sf and fs, longer
than the timer gives. One rfa pulse with db held at the wrong rail copies db fully into a1 and a2 at
every corner, which is a negative restore margin. a2 is a node of about 2 fF, and M8 conducts with its
full gate drive when its source sits at the wrong rail. Even a 0.15 / 2 um M8 copied db within a
0.3 ns pulse in a cell-only check. The partial refresh that the plan asks for therefore needs a change
of the cell beyond the sizes of M5 and M8 (more capacitance on a2, or a current-limited refresh
path), and a 60 fC strike during an rfa pulse can flip the cell until then.

.. list-table:: Pulse and refresh benches (signoff sim signoff/loftra.toml pulse and refresh --corner C --at temp=T, decks of commits ca6273c and 92324f0), schematic
   :header-rows: 1

   * - figure
     - tt 25
     - tt 85
     - tt -40
     - ss 85
     - ss -40
     - ff 85
     - ff -40
     - sf -40
     - sf 85
     - fs -40
     - fs 85
   * - rfa width (ns)
     - 4.66
     - 5.41
     - 3.90
     - 7.06
     - 5.12
     - 4.44
     - 3.15
     - 4.58
     - 6.21
     - 4.60
     - 6.30
   * - rfp width (ns)
     - 1.28
     - 1.46
     - 1.11
     - 1.98
     - 1.55
     - 1.17
     - 0.86
     - 1.33
     - 1.70
     - 1.33
     - 1.71
   * - rf peak (V)
     - 1.34
     - 1.36
     - 1.32
     - 1.22
     - 1.15
     - 1.49
     - 1.46
     - 1.22
     - 1.25
     - 1.09
     - 1.17
   * - rfb lowest (V)
     - -0.294
     - -0.289
     - -0.299
     - -0.291
     - -0.304
     - -0.280
     - -0.289
     - -0.271
     - -0.262
     - -0.276
     - -0.264
   * - rf fall to wl rise (ns)
     - 3.10
     - 2.89
     - 3.40
     - 2.07
     - 2.79
     - 3.37
     - 3.74
     - 3.11
     - 2.50
     - 3.15
     - 2.49
   * - write refresh end before tick 7 (ns)
     - 7.65
     - 7.42
     - 7.98
     - 6.44
     - 7.13
     - 8.00
     - 8.41
     - 7.58
     - 6.94
     - 7.58
     - 6.91
   * - largest gate voltage (V)
     - 1.51
     - 1.50
     - 1.51
     - 1.38
     - 1.39
     - 1.62
     - 1.63
     - 1.36
     - 1.36
     - 1.36
     - 1.35
   * - energy of one rfa pulse (pJ)
     - 5.72
     - 5.92
     - 5.60
     - 4.52
     - 4.34
     - 7.82
     - 7.16
     - 4.65
     - 4.92
     - 4.28
     - 4.51
   * - idle row driver leakage (nA)
     - 2.25
     - 3.67
     - 1.71
     - 2.38
     - 1.26
     - 10.0
     - 3.19
     - 1.53
     - 3.27
     - 1.62
     - 3.95
   * - lowest M10 overdrive (V)
     - 0.296
     - 0.308
     - 0.287
     - 0.226
     - 0.183
     - 0.397
     - 0.411
     - 0.151
     - 0.141
     - 0.169
     - 0.202
   * - lowest M11 overdrive (V)
     - 0.387
     - 0.415
     - 0.344
     - 0.318
     - 0.219
     - 0.469
     - 0.473
     - 0.225
     - 0.333
     - 0.205
     - 0.262
   * - a1 restore margin, db wrong (V)
     - -0.415
     - -0.377
     - -0.447
     - -0.415
     - -0.466
     - -0.335
     - -0.408
     - -0.414
     - -0.346
     - -0.461
     - -0.394
   * - a2 restore margin, db wrong (V)
     - -0.479
     - -0.400
     - -0.527
     - -0.494
     - -0.535
     - -0.279
     - -0.460
     - -0.533
     - -0.466
     - -0.405
     - -0.365

rf gets little boost at ss, sf and fs, because the level detector kicks before the slow rise of rf
from the enabling line reaches vdd. The rfp pulse at ff -40 C is 0.86 ns wide, which leaves rfb of
the addressed row at -0.13 V. The energy of one rfa pulse (7.82 pJ at ff 85 C) and the leakage of an
idle row driver (10.0 nA at ff 85 C) are over the plan's 6 pJ and 5 nA.

After a single access, without an rfa pulse, the levels of a1 and a2 are set by the access pulse rfp
alone. The hold bench writes the critical cell with a flip, reads it, writes the other value and reads
again, through the real row driver and pulse generator.

.. list-table:: Levels after one access (signoff sim signoff/loftra.toml hold --corner C --at temp=T), schematic
   :header-rows: 1

   * - corner
     - temp (C)
     - a1 after write 1 (V)
     - a1 after read (V)
     - a2 after write 0 (V)
     - a2 after read (V)
     - M10 overdrive, write / read (V)
     - M11 overdrive, write / read (V)
   * - tt
     - -40
     - 0.590
     - 0.532
     - 0.762
     - 0.782
     - 0.209 / 0.267
     - 0.333 / 0.353
   * - tt
     - 85
     - 0.540
     - 0.473
     - 0.892
     - 0.924
     - 0.332 / 0.399
     - 0.555 / 0.587
   * - ss
     - -40
     - 0.620
     - 0.559
     - 0.553
     - 0.570
     - 0.012 / 0.073
     - 0.052 / 0.069
   * - ss
     - 85
     - 0.595
     - 0.521
     - 0.716
     - 0.743
     - 0.108 / 0.181
     - 0.303 / 0.331
   * - ff
     - -40
     - 0.532
     - 0.480
     - 0.953
     - 0.979
     - 0.437 / 0.489
     - 0.594 / 0.620
   * - ff
     - 85
     - 0.512
     - 0.441
     - 1.064
     - 1.096
     - 0.531 / 0.601
     - 0.800 / 0.832
   * - sf
     - -40
     - 0.552
     - 0.492
     - 0.613
     - 0.630
     - 0.153 / 0.213
     - 0.148 / 0.165
   * - sf
     - 85
     - 0.494
     - 0.428
     - 0.759
     - 0.790
     - 0.283 / 0.349
     - 0.385 / 0.415
   * - fs
     - -40
     - 0.597
     - 0.537
     - 0.647
     - 0.667
     - 0.059 / 0.119
     - 0.253 / 0.273
   * - fs
     - 85
     - 0.545
     - 0.481
     - 0.814
     - 0.843
     - 0.182 / 0.246
     - 0.513 / 0.543

At ss -40 C a flipping write leaves M10 with 12 mV of overdrive and M11 with 52 mV, because rf is
boosted by only about 70 mV there and M5 is narrow. In a scratch deck with a1 and a2 started at
vdd / 2, seven rfa pulses took a2 from 0.54 V to 0.82 V and a1 from 0.54 V to 0.33 V at ss -40 C (see
Partial refresh), so later pulses do raise both. The refresh bench itself starts from fully
refreshed levels and does not show it, and the first interval after a write is the weakest.

The retention bench writes words 15 and 14 with a flip, lets the macro hold for six intervals with the
clock stopped and reads words 14, 15 and 0, so that every read moves every dout bit it checks. In the
CI run of commit 84fb2e7 (drawn cell extracted, words read in the order 15, 14, 0) it read no errors
at any corner after five whole intervals, and the lowest overdrive of M10 and M11 in the last
interval over the 22 watched cells was 0.38 and 0.42 V at tt, 0.35 and 0.35 V at ss, 0.46 and 0.55 V
at ff, 0.28 and 0.22 V at sf, and 0.25 and 0.26 V at fs.

Partial refresh
~~~~~~~~~~~~~~~

The plan asks for a partial rfa refresh, in which one pulse with db held at the wrong rail leaves a1
and a2 on the side where M10 and M11 still restore d. It has not been reached, and the cell, the row
driver and the refresh pulse generator keep the sizes above.

At the interval of the timer table, the sizes above give the figures below. Both cells flip after
the pulse with db wrong (repair_errors = 2) at every corner and temperature end.

.. list-table:: Refresh bench at the timer interval (signoff sim signoff/loftra.toml refresh --corner C --at temp=T --at interval=I, sizes of commit 91ff455), schematic before the cell was drawn
   :header-rows: 1

   * - corner
     - temp (C)
     - interval (us)
     - lowest M10 overdrive (V)
     - lowest M11 overdrive (V)
     - a1 restore margin, db wrong (V)
     - a2 restore margin, db wrong (V)
   * - tt
     - 85
     - 34.67
     - 0.460
     - 0.556
     - -0.377
     - -0.397
   * - tt
     - -40
     - 59.37
     - 0.367
     - 0.390
     - -0.446
     - -0.476
   * - ss
     - 85
     - 29.81
     - 0.490
     - 0.492
     - -0.415
     - -0.444
   * - ss
     - -40
     - 35.12
     - 0.476
     - 0.465
     - -0.444
     - -0.512
   * - ff
     - 85
     - 30.19
     - 0.471
     - 0.541
     - -0.335
     - -0.279
   * - ff
     - -40
     - 81.87
     - 0.348
     - 0.413
     - -0.408
     - -0.456
   * - sf
     - 85
     - 34.47
     - 0.386
     - 0.476
     - -0.346
     - -0.448
   * - sf
     - -40
     - 66.33
     - 0.286
     - 0.360
     - -0.390
     - -0.493
   * - fs
     - 85
     - 27.05
     - 0.452
     - 0.496
     - -0.394
     - -0.321
   * - fs
     - -40
     - 38.32
     - 0.416
     - 0.332
     - -0.447
     - -0.388

Each pass device meets the wrong rail at full gate drive, in both directions. With db wrong, M8 has
its source at ground and its gate at the rf level, whether it pulls a2 of a stored 0 down or a2 of a
stored 1 up, and M5 likewise has its source at vdd and its gate at the rfb level. The time that each
node takes to reach the turn-on point of its restoring device was measured in a scratch deck that is
not part of the project. It drives rf and rfb of two cells from ideal sources at the rf peak and rfb
low of a scratch copy of the refresh bench, holds db at the wrong rail and starts from a1 = 0.35 V
(stored 1), a2 = vdd - 0.25 V (stored 0), a1 = vdd - 0.05 V (stored 0) and a2 = 0 (stored 1). The
turn-on points are the thresholds that the refresh bench prints at the corner. Times are counted from
the mid-point of the rf rise, and one rfa pulse keeps rf high for the time in the rf width column.

.. list-table:: Time from the rf rise to the turn-on point of M10 or M11 with db wrong (ns), scratch cell deck, schematic
   :header-rows: 1

   * - corner
     - temp (C)
     - rf width (ns)
     - a2, stored 0
     - a2, stored 1
     - a1, stored 1
     - a1, stored 0
     - a2, stored 0, M8 0.15 / 4 um and 2.4 x 2.4 um MIM
     - a2, stored 1, same
     - a1, stored 1, M5 0.15 / 2 um
   * - tt
     - 25
     - 4.33
     - 0.09
     - 0.08
     - 1.27
     - 0.56
     - 1.80
     - 0.88
     - 3.85
   * - ss
     - 85
     - 5.64
     - 0.13
     - 0.13
     - 1.42
     - 1.16
     - 2.27
     - 1.54
     - 4.32
   * - ss
     - -40
     - 3.88
     - 0.11
     - 0.20
     - 0.93
     - 1.25
     - 1.39
     - 2.09
     - 2.48
   * - ff
     - 85
     - 4.58
     - 0.09
     - 0.00
     - 1.56
     - 0.25
     - 2.46
     - 0.10
     - 5.42
   * - ff
     - -40
     - 3.20
     - 0.06
     - 0.04
     - 1.11
     - 0.27
     - 1.27
     - 0.22
     - 3.39
   * - sf
     - -40
     - 3.69
     - 0.10
     - 0.15
     - 0.99
     - 0.73
     - 1.36
     - 1.39
     - 2.88
   * - sf
     - 85
     - 5.14
     - 0.12
     - 0.10
     - 1.47
     - 0.57
     - 2.25
     - 1.15
     - 4.79
   * - fs
     - -40
     - 3.51
     - 0.08
     - 0.10
     - 1.01
     - 1.16
     - 1.35
     - 1.03
     - 2.70

With the present sizes a2 reaches the turn-on point of M11 within 0.13 ns at every corner, about 30
to 50 times faster than the pulse. From the drop rate, M8 carries about 25 uA into about 4.7 fF at
tt. The fraction that one pulse moves a node is I x t / (C x V), with V the distance from the held
level to the turn-on point. That is about 0.2 V at ss -40 C for a2 of a stored 0 (the lowest M11
overdrive of the pulse and refresh table) and is the
threshold of M11 itself (0.26 V at ff 85 C) for a2 of a stored 1. Only three terms can be moved. C is
limited by the MIM area, because d already carries 7.84 um2 and the cell has about 14 um2, so a2
can gain at most about 8.6 fF. The current falls only about as fast as the length rises, and a
length of 4 um is about as much as the cell holds. The rfa pulse cannot be much shorter than 3 ns
at tt, because the kick comes about 1.1 ns after the mid-point of the rf rise. With the width
inverters at 1.15 um (rfa 3.0 ns) rf stayed high for 2.67 ns with its full boost, and at 1.0 um
(rfa 2.3 ns) it peaked at 1.23 V and rfb at -0.22 V. Even with all three at their limits,
a2 of a stored 0 reaches the turn-on point in 1.3 to 2.5 ns and a2 of a stored 1 in 0.1 to 2.1 ns,
still short of the pulse, and the margin would have to hold over a spread of about 2 in drive and
width between the corners. The a1 side is within reach at most corners with M5 at 0.15 / 2 um and
the shorter pulse, but the stored 0 has a1 at vdd on the small gate of an off M10, and a longer M5
couples more of the rfb fall onto it (0.13 ns at ff 85 C with M5 at 4 um against 0.25 ns at 0.5 um).

A longer M8 or M5 also loads rf and rfb of every row. Sixteen M8 gates of 0.15 / 4 um add about
100 fF (estimated from the gate area) to a line that carried about 40 fF, and the row driver then
no longer lifts rf to vdd, so the pulse refreshes nothing at all.

.. list-table:: Attempts at a partial refresh (signoff sim signoff/loftra.toml refresh --corner C --at temp=T --at interval=I), schematic
   :header-rows: 1

   * - attempt
     - corner, interval
     - M10 restore margin (V)
     - M11 restore margin (V)
     - M10 / M11 overdrive (V)
     - repair errors
   * - sizes above
     - tt, 50 us
     - -0.415
     - -0.453
     - 0.398 / 0.469
     - 2
   * - width inverters 1.15 um
     - tt, 30 us
     - -0.396
     - -0.385
     - 0.424 / 0.461
     - 2
   * - same
     - tt, 82 us
     - -0.399
     - -0.385
     - 0.308 / 0.402
     - 2
   * - and M5, M8 0.15 / 2 um, MIM 1.4 um on a1 and 1.8 um on a2
     - tt, 30 us
     - 0.221
     - -0.520
     - 0.418 / 0.590
     - 1
   * - same
     - tt, 82 us
     - 0.077
     - -0.523
     - 0.241 / 0.453
     - 2
   * - M5 0.15 / 2 um, M8 0.15 / 4 um, MIM 2.4 um on a2 only
     - tt, 82 us
     - 0.037
     - 0.128
     - 0.212 / 0.514
     - 0
   * - same
     - ff 85 C, 30.19 us
     - 0.104
     - -0.225
     - 0.295 / 0.540
     - 1
   * - same
     - ff -40 C, 81.87 us
     - -0.025
     - -0.209
     - 0.170 / 0.420
     - 1

The last attempt passed the refresh bench at tt, ss, sf and fs, but only because its rfa pulse no
longer refreshed. In a scratch copy of the refresh bench with db left free and a1 and a2 started at
vdd / 2, seven rfa pulses 300 ns apart left both within 1 mV of vdd / 2 at ss -40 C (rf peaked at
0.72 V and rfb never fell below ground), while the sizes above took a2 from 0.54 V to 0.82 V and a1
from 0.54 V to 0.33 V in the same run. With M5 and M8 at 0.15 / 2 um rf peaked at 1.08 V and rfb at
-0.16 V at tt, and a2 still copied db in full. The refresh bench starts every cell from fully
refreshed levels, so a pulse that does nothing keeps the start level through the seven intervals
and passes. At ss -40 C it printed the same lowest M10 overdrive (0.476 V) for the sizes above and
for the last attempt, so at that corner the figure is the start level after its drift and not a
refreshed level. Scaling the rf and rfb drivers of the row driver by 2 to 4 in a scratch deck gave no rf
pulse at all, and the cause was not found.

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
through the macro's phase buffers (spice/phase_buffers.sp), so a read has the short wordline pulse of
the macro and a write keeps both ticks, and follow the access sequence at 5 ns a tick, with accesses
40 ns apart starting at 10 ns. Until commit c90cb45 the phases went through plain kit buffers, which
gave reads a wordline of two ticks. rs drives the real pulse generator in ticks 1 to 4 of a read and ticks 5 and 6 of a write. The sequence is write 1, read, write 0, read, repeated once. The cell starts at 0 and dout starts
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

With the phase buffers and the read wordline pulse (`signoff sim signoff/loftra.toml cellrw --corner
ss`, 40 samples at each temperature, drawn cell extracted, periphery schematic):

.. table:: cellrw through the phase buffers, ss 1.08 V, 40 samples each

   ============ ====== ============== ============== ==========
   temperature  errors read1_split_mv read0_split_mv se_dout_ns
   ============ ====== ============== ============== ==========
   -40 C        0      262.8..379.3   286.8..480.9   0.720 max
   85 C         0      324.3..441.6   411.9..645.6   0.737 max
   ============ ====== ============== ============== ==========

The lowest split, 262.8 mV, is 1.75 times the 150 mV of the read budget. The table above it and the
paragraph below were measured with the two-tick wordline.

A write of 0 over a stored 1 is hardest when a1 is lowest, because M10 then holds d up against the
bitline. `make cellrw-levels` (scripts/cellrw_levels.py) runs cellrw at ss with 40 samples at each
end, the critical cell holding 1 from measured levels and writing 0 first. The levels are those of
the stored 1 with the lowest a1 right after the last refresh of the retention bench's five-interval
hold (a long-held word, `signoff sim signoff/loftra.toml retention --corner ss --at temp=-40,85` on
commit 8459780), and after the overlap bench's read of word 15 that an rfa pulse meets (access 1,
signoff sim of the overlap bench at ss on commit 8459780 and at ss -40 C on commit ca8b510). db of
the stored 1 was taken as 0 V. `make cellrw-levels` on commit cc290dd gave no error:

.. table:: cellrw from measured levels of a stored 1, ss 1.08 V, 40 samples each, drawn cell extracted

   ================================ =========== ========= ========= ======
   levels                           temperature a1 (V)    a2 (V)    errors
   ================================ =========== ========= ========= ======
   long hold, after its last rfa    -40 C       0.4165    -0.0708   0
   long hold, after its last rfa    85 C        0.3582    -0.0764   0
   read that an rfa pulse meets     -40 C       0.5693    -0.0714   0
   read that an rfa pulse meets     85 C        0.4728    -0.0685   0
   ================================ =========== ========= ========= ======

In these runs the read that an rfa pulse meets left a1 higher than the long hold, whose word had been
refreshed five times since its write.

Reads that an rfa pulse meets are judged in mismatch by the cellrw_rfa bench (benches/cellrw_rfa.sp,
scripts/cellrw_rfa.py, row rw_mismatch_refresh). It carries rows 15 and 14 with their row drivers,
two drawn columns and the load devices of the other 14, the phase buffers, the pulse generator, and
the refresh pulse generator driven by a tick through a kit buffer. Column a holds 1 in word 15 and 0
in word 14 and column b the inverse, so every read reads both values. After a write of each word,
the two words are read in turn, 26 reads in all, and the tick of each read comes 0.25 ns earlier
against its wordline clock edge than the one before, from 2.5 to 8.75 ns. Before the repair below,
the kick was in place at the clock edge for ticks 3.25 to 6.75 ns ahead at ss -40 C and 3.25 to
8.75 ns at ss 85 C, and reads with ticks from 2.75 ns on were cut (nominal runs of the bench). The post script prints the
errors, the smallest split at se, and the latest and narrowest read wordline. The refresh pulse
generator drives two row drivers here against 16 in the macro, so rfa rises earlier than in the
macro, which the sweep covers.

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

Sense amplifier offset
~~~~~~~~~~~~~~~~~~~~~~

benches/sense.sp drives bl and blb 0.1 V below vdd through 2 kohm and the bitline wire and steps
bl - blb by 2 mV every 10 ns from -40 mV, with one se pulse a step. scripts/sense_offset.py takes the
offset as the difference halfway between the last step read as 0 and the first read as 1, and fails
when the decision turns more than once, when the staircase does not cover the turn, or when dout is
between the rails. `make sense-offset` runs 20 mismatch samples at each corner and temperature end.

.. list-table:: Sense amplifier offset, 20 samples (make sense-offset), schematic
   :header-rows: 1

   * - corner
     - -40 C range (mV)
     - -40 C sigma (mV)
     - 85 C range (mV)
     - 85 C sigma (mV)
   * - tt
     - -15 to 19
     - 10.2
     - -17 to 25
     - 12.0
   * - ss
     - -13 to 15
     - 9.3
     - -15 to 19
     - 10.7
   * - ff
     - -17 to 23
     - 11.2
     - -21 to 29
     - 13.3
   * - sf
     - -13 to 17
     - 9.5
     - -17 to 21
     - 11.0
   * - fs
     - -13 to 17
     - 9.8
     - -17 to 23
     - 11.6

The largest sigma, 13.3 mV at ff 85 C, is within the 15 mV that the read budget assumes, and the
bitline split at se (over 1 V in cellrw) is far above any offset seen.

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
The twelve lines that run along the row drivers (pl0 to pl3, ph0 to ph3, wl_arm, wl_en, rfp and rfa) carry the decoder_wire load of the wire-load file, which must be included with the decoder.
The wordline wires themselves belong to the array rows and are not in the decoder.

A row driver gates wl_en with pl and ph in a NAND3 and drives wl from one inverter whose PMOS source sits on wl_en, so that it has no voltage across it in standby (sizes and the reason are in the leakage section below).
A second NAND3 gates wl_arm with the same pl and ph into the row select of the refresh logic (Refresh design).
wlb comes from a small predriver and its own inverter, so it falls about one stage after wl rises.
A third NAND3 gates rfp with the same pl and ph and makes rf and rfb the same way, so only the accessed word is refreshed.
wl_en and rfp sit at the top of their NAND3 stacks because they arrive last.

.. list-table:: Row driver ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - pl, ph
     - in
     - predecoded lines of the low and high address pairs
   * - wl_arm
     - in
     - row select for the refresh logic, high from the wordline clock edge to the end of the wordline
   * - wl_en
     - in
     - wordline clock and the source of the selected wordline, rising three delay cells after wl_arm
   * - rfp
     - in
     - refresh pulse from the pulse generator
   * - rfa
     - in
     - refresh pulse from the refresh pulse generator, to every row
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
In a write, rs is high in ticks 5 and 6, after wl_en has fallen, so the written word gets a boosted
refresh that ends before tick 7. The table below gives rs for a read.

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

Real-number model
-----------------

model/loftra_model.sv describes the macro for logic simulation. It contains the RTL sequencer, the 16
words with the time of each word's last refresh, the refresh timer, the sense amplifier's output
latch and a strike task. Its ports are those of the macro. The model reads its figures at start from a
file given with +figures=FILE, one "name = value" a line, and stops on a missing, unknown or repeated
name. scripts/model_bench.py (signoff bench model) makes every figure at the corner from block
simulations of the drawn cell and the periphery schematics, runs a read of the model in Icarus
(model/read_tb.sv) and times the same read on transistors.

Equations
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - quantity
     - model
   * - read access from the wordline clock edge
     - t_tick + clock_to_se_ns + sense_ns(split)
   * - bitline split at se
     - split_mv = 1000 read_charge_fc / (bitline_ff + read_fall_ff)
   * - sense delay
     - sense_ns(s) = sense_ref_ns + sense_slope_ns ln(sense_ref_mv / s)
   * - standby current
     - 16 column_idle_ua + periphery_idle_ua + sequencer_idle_ua + rows_idle_ua + refresh_charge_pc / interval_us + timer_na / 1000
   * - word lost
     - not refreshed within retention_us
   * - upset by a strike
     - both charges of a pair at qcrit_fc or above, or one node at qcrit_fc or above while rfa is high

The cell draws less charge from a bitline that has already fallen, and read_fall_ff is that loss in
fC per volt of bitline, so it adds to the bitline capacitance. A read refreshes its word as rs falls,
and every timer tick refreshes all words for rfa_ns. A write whose wordline was cut by a reset, and a
word whose address or data changed inside its access, become unknown.

Block runs
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - figures
   * - timer
     - refresh timer alone after a 10 us supply ramp, to its fourth tick, as the hold benches run it
     - interval_us (second to fourth tick), first_tick_us, timer_na
   * - periphery
     - sequencer, phase buffers, pulse generator, decoder with every row (wire, 15 load cells and one drawn cell), the precharge, write driver and sense amplifier of all 16 columns, one read of word 15; the tick input of the refresh pulse generator is held low
     - clock_to_wordline_ns, wordline_ns, clock_to_se_ns, se_edge_ns, idle currents in reset, and the wl and wlb waveforms of row 15
   * - refresh
     - refresh pulse generator and decoder with every row, one tick of the timer's width replayed through a kit buffer
     - rfa_ns, rows_idle_ua, refresh_charge_pc (the drawn cell of each row stands for its 16)
   * - cell
     - drawn cell in both values, wordline and wlb replayed by ideal sources from the waveforms of the periphery run, bitline held at vdd and 0.3 V below
     - read_charge_fc and read_fall_ff of the weaker value
   * - column
     - one column of 16 drawn cells with its precharge, write driver and sense amplifier, bitlines set 0.3 V below vdd, then precharged
     - bitline_ff from the charge that precharge returns, column_idle_ua after it
   * - sense
     - sense amplifier with bitlines floating on bitline_ff at 150 and 450 mV, se from an ideal ramp of the measured edge, dout loaded as in the macro benches
     - sense_ref_mv, sense_ref_ns, sense_slope_ns (slower polarity)
   * - slice levels
     - the strike slice of strike1 and strike2 (real row drivers, pulse generators, precharge, write driver and sense amplifier), a write, a read and a refresh of the struck cell and one interval of drift, both values
     - the end-of-interval levels that the hold and strike runs start from
   * - hold
     - the slice idle from those levels with the clock stopped, 4 ms
     - retention_us, the interval plus the time for a2 (holding 0) or a1 (holding 1) to reach 0.1 V of M11 or M10 overdrive
   * - strike
     - the slice from those levels, d then a2 of a stored 0 with the secondary at 0.15 of the primary, struck right after a refresh, bisection to 1 fC
     - qcrit_fc

The transistor read is word 15 after .ic settings of every cell and of dout, on the critical macro
slice of the access bench with its refresh timer, timed as the access bench times a read. The
periphery, refresh and timer runs, the slice levels and the transistor read are circuits of the
macro with their real drivers and loads. The cell and sense runs characterise one block each from
waveforms of the periphery run replayed by ideal sources, so the model's split and sense delay rest
on that replay, and the transistor read is the check on them.

Results
~~~~~~~

.. list-table:: Model bench (`signoff sim signoff/loftra.toml model --corner C`, commit 42fa336; periphery schematic, drawn cell extracted)
   :header-rows: 1

   * - corner
     - model access (ns)
     - transistor access (ns)
     - error (%)
     - split (mV)
     - model standby (uA)
     - interval (us)
     - retention (us)
     - qcrit (fC)
     - CPU (min)
   * - tt
     - 5.802
     - 5.833
     - 0.53
     - 533
     - 0.589
     - 52.3
     - 861
     - 25
     - 2.30
   * - ss
     - 6.266
     - 6.317
     - 0.82
     - 408
     - 0.590
     - 35.1
     - 1213
     - 23
     - 2.36
   * - ff
     - 5.578
     - 5.602
     - 0.43
     - 677
     - 2.296
     - 32.3
     - 366
     - 27
     - 2.18
   * - sf
     - 5.999
     - 6.034
     - 0.58
     - 355
     - 0.353
     - 63.4
     - 635
     - 24
     - 2.08
   * - fs
     - 6.015
     - 6.059
     - 0.72
     - 450
     - 0.491
     - 38.1
     - 799
     - 22
     - 2.44

The timer run of these results ended at the third tick and took its interval from the second to the
third. From commit b40c607 on it runs to the fourth tick and takes the mean of the two intervals, as
the hold benches do, because the second interval differs from the first by up to 5 %: at ss the
interval became 33.311 us, the same as strike1 and retention, against 35.076 us, and the model's
standby 0.597 uA against 0.590 uA, with access and split unchanged (`signoff sim signoff/loftra.toml
model --corner ss`, 2.25 CPU minutes).

The table above is of the first model bench, whose hold and strike runs used an isolated cell
(section Failures met in the model bench below). CI run ci-f5101be, on commit f5101be, ran the bench
with those runs in the strike slice, the comparison read with the timer and the column periphery as
the load of the phase lines:

.. list-table:: Model bench in CI run ci-f5101be (periphery schematic, drawn cell extracted)
   :header-rows: 1

   * - corner
     - model access (ns)
     - transistor access (ns)
     - error (%)
     - split (mV)
     - model standby (uA)
     - retention after a refresh (us)
     - qcrit (fC)
     - CPU (min)
   * - tt
     - 5.803
     - 5.833
     - 0.51
     - 533
     - 0.590
     - 907
     - 30
     - 4.41
   * - ss
     - 6.263
     - 6.317
     - 0.85
     - 408
     - 0.597
     - 1273
     - 26
     - 4.67
   * - ff
     - 5.581
     - 5.602
     - 0.38
     - 677
     - 2.306
     - 383
     - 39
     - 4.02
   * - sf
     - 6.001
     - 6.034
     - 0.55
     - 355
     - 0.352
     - 673
     - 28
     - 4.39
   * - fs
     - 6.011
     - 6.059
     - 0.79
     - 450
     - 0.491
     - 1082
     - 26
     - 4.70

The bench costs 4.0 to 4.7 CPU minutes a corner, about 22 in CI. The model's standby current at ff,
2.31 uA, is 11 % above the 2.083 uA of the standby bench, mostly because the column run takes the
idle current with the bitlines just precharged. qcrit_fc at ss, 26 fC, is the upper end of a 1 fC
bracket on the pair whose 0.1 fC bracket strike2 ends at 25.6 fC.

The row read_split holds the model's split at ss to the 150 mV of the read budget. Its fault
read_wordline_short (tests/faults/read_wordline_short.patch) times the read wordline with
sg13g2_dlygate4sd1_1 cells. In a clone of commit 603c6f4 with the model bench of commit 972b8f6 and the patch applied, the model
bench at ss gave wordline_ns 0.452, read_charge_fc 0.755 and split_mv 17.5, while the transistor read still
passed at 6.435 ns without mismatch. With the row armed ahead of its wordline, the patch (two more
delay cells of the read's end made sg13g2_dlygate4sd1_1) gave wordline_ns 0.717, read_charge_fc
2.98 and split_mv 67.9 at ss against the 150 mV row (signoff sim signoff/loftra.toml model --corner
ss on a copy of commit bb613de with the patch applied).

Failures met in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first column run gave a negative bitline capacitance. The sense amplifier's output latch had no
  .ic, so the operating point left it at its metastable point, where it drew 30 uA until it resolved.
  The latch now starts from .ic and the charge is taken after a settled window.
- The first split equation, the read current at a full bitline times the wordline width, gave 844 mV
  at tt against 455 to 513 mV in the access runs of the Supply power attempts, because the cell's
  current falls with the wordline edges and the bitline. The split now comes from the charge that the
  cell draws through the periphery's own wordline waveform at two bitline levels: 533 mV at tt and
  408 mV at ss 85 C, against 455 to 513 and 356 to 393 mV in those runs, so the model's split is up
  to 15 % high.
- Icarus does not compare strings in a case statement (it stopped with an operand width error) and
  does not take unpacked array parameters, so the figures file is matched against a string array.
- The first idle currents of the periphery were 211 uA, because the precharge held the bitlines
  against ideal bitline sources. The column periphery now floats its bitlines, on its own supply.
- The timer run to the third tick gave an interval 5 % longer at ss than the hold benches' mean of two,
  because the timer's period still moves after its first interval, so it runs to the fourth tick.
- Without its timer the comparison read saved 50 s of operating point at tt, but it left the macro's
  tick input on an ideal source, so the timer was put back.
- The hold and strike runs of the first model bench started an isolated cell from estimated written
  levels with ideal wordline and refresh sources (qcrit 25 fC and retention 861 us at tt). They now run
  in the strike slice from the levels that a write, a refresh and an interval leave.

Records too long for CI
~~~~~~~~~~~~~~~~~~~~~~~

`make model-corners` runs the model bench at every corner and then the logic testbench (section
Logic testbench) on each corner's figures, so that all 16 words with nine data patterns, resets in
every tick and random traffic across several refresh intervals and a full retention time are run on
the model at every corner. scripts/logic_bench.py at commit 5835df0 on the figures of the runs above
gave failures 0 and unknown_outputs 0 at every corner, with 683043 to 1729176 checks. This is a
record of the model and not of the transistors, whose full 16-word pattern is `make pattern16`.

Logic flow
----------

Flow
~~~~

The sequencer is taken from RTL to a routed block by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform.
flow/config.mk is its design configuration and flow/sequencer.sdc its constraints.
Yosys reads rtl/sequencer.sv with its built-in read_slang front end and maps it at the slow Liberty corner.
The flow then floorplans, places, builds the clock tree, repairs setup and hold, routes, fills and writes the final GDS, and OpenRCX extracts the routed parasitics with the platform's rules.

`python3 scripts/flow.py` (also `make flow`) runs the flow on one thread in a clean folder, build/flow, or in the bench folder that signoff gives it.
It then times the final database again in OpenROAD with flow/sta.tcl, reads the reports and prints the figures in the table below.
It exits non-zero when a step fails, a report is missing or a value cannot be read.
The signoff bench flow runs the same command once, because the flow names its own libraries, and the rows flow_routing, flow_setup, flow_hold, flow_derate and flow_period judge it.
The routing violations are counted in the detailed router's report and must agree with the router's metrics.

Libraries and constraints
~~~~~~~~~~~~~~~~~~~~~~~~~

Both ends of the kit's Liberty are defined as corners of one timing session through the whole flow, so setup and hold are repaired at both, and every figure takes the worse of the two.
The files come from the kit (libs.ref/sg13g2_stdcell/lib under PDK_ROOT).
The platform carries older copies of them (revision 0.1.3 against the kit's 0.1.4), which are not used.
One set of parasitics, extracted at nominal, serves both corners.

.. list-table:: Timing corners
   :header-rows: 1

   * - corner
     - Liberty
     - supply
     - temperature
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C.lib
     - 1.08 V
     - 125 C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C.lib
     - 1.32 V
     - -40 C

.. list-table:: Constraints
   :header-rows: 1

   * - item
     - value
   * - clk
     - 5.0 ns (200 MHz), propagated after clock tree synthesis
   * - input delay of req, we and rst_n
     - at most 4.0 ns, at least 0 ns
   * - output delay of every output
     - at most 4.0 ns, at least 0 ns
   * - drive of every input, clk included
     - sg13g2_buf_4
   * - output load
     - 10 fF on pre_n, wen, rs and busy, 15 fF on se and wl_en
   * - derate
     - 0.95 early and 1.05 late, on cells and nets of clock and data paths

The input delays give the 1 ns setup time at the pins that the datasheet asks for, and no hold time.
The outputs must settle within 1 ns of the edge, which leaves the rest of the tick to the phase buffers and the lines they drive.
Each output load is the input capacitance of the line's phase buffer (2.1 to 10.6 fF at slow) with room for its wire.
The reset is timed as an input, by the recovery and removal checks of the flip-flops.

Floorplan
~~~~~~~~~

The die is 94 um square and the core 59 um square, inside the platform's 17.5 um margin that holds the TopMetal power ring.
The platform's power grid places TopMetal1 and TopMetal2 straps 75.6 um apart from a 13.6 um offset and cannot place them in a core narrower than 53.6 um.
Cores of 30 and 40 um stopped at the power grid with PDN-0185, so the core is far larger than the cells need.
The core is snapped to the rows at (17.76, 18.90) um and holds 15 rows.
The flow places the pins on Metal2 and Metal3 and routes signals on Metal2 to Metal5.
The routed block has 43 cells of 804 um2 (24% of the core), with fill in the rest of the rows.
They are 10 sg13g2_dfrbpq_1 flip-flops, 18 logic cells, 3 clock buffers and 12 cells from timing repair (3 input and 6 output buffers, a buffer on the reset net and 2 delay cells).

Results
~~~~~~~

The figures below come from `python3 scripts/flow.py` at commit 79338e0, on the routed layout with its extracted parasitics.
That run took 44.0 s of user and 11.0 s of system CPU time on one thread, 51 s of wall time (`/usr/bin/time -v`).
`signoff sim signoff/loftra.toml flow` printed the same figures.

.. list-table:: Logic flow figures (python3 scripts/flow.py, commit 79338e0, routed and extracted)
   :header-rows: 1

   * - figure
     - value
     - limit
     - worst case
   * - route_violations
     - 0
     - at most 0
     - after detailed routing
   * - setup_slack_ns
     - 0.0550
     - at least 0
     - slow, req to busy (0.617 at fast)
   * - hold_slack_ns
     - 0.0117
     - at least 0
     - fast, req to tick[2] (0.0306 at slow)
   * - derate_pct
     - 5.00
     - at least 5
     - late at slow on req to busy, early at fast on req to tick[2]
   * - period_ns
     - 5.0000
     - at most 5.0
     - clk

derate_pct is measured on the routed design.
Once the slacks are read, the worst setup path and the worst hold path are timed again through the same pins and edges with the derate removed.
Their delay from the startpoint, without the input delay, grew by 4.99998% late and shrank by 5.00000% early, and the smaller of the two is printed.
The timer keeps arrivals in single precision, good to about 1e-4 % of a 5 ns arrival, so the figure is printed to 0.01 %.

Design notes
~~~~~~~~~~~~

Hold repair places sg13g2_dlygate4sd3_1 delay cells on the paths from req and we, because an input may change at the clock edge while the clock tree delays the capturing clock by 0.10 to 0.12 ns at fast.
At slow one such cell adds 0.65 ns to the path from req to busy, within the 1 ns that the input delay leaves, and so the setup slack is only 55 ps.
Hold repair stops at 13 ps on the path from req to tick[2] (RSZ-0064), short of its 50 ps target, because a delay cell there would take more than the 0.61 ns of setup slack that the path has at slow.
Both margins are small, so a change to the RTL, the constraints or the flow version can make one negative, and the bench will then fail.

The first configuration kept the period in a Tcl variable named period.
The platform takes the synthesis target from a variable named clk_period or a literal -period, so ABC mapped the design for a 0 ps clock ("Setting clock period to 0" in the Yosys log).
That run, of a configuration that was not committed, still met timing (setup 36 ps, hold 26 ps).
The variable is now clk_period, and ABC maps for 5000 ps.

Not run: KLayout DRC and LVS of the final GDS (the flow's drc and lvs targets), timing at the typical Liberty or with minimum and maximum RC extraction, and any simulation of the routed netlist.

Logic testbench
~~~~~~~~~~~~~~~

The logic testbench (model/logic_tb.sv) runs the RTL sequencer inside the real-number model of the
macro (model/loftra_model.sv) in Icarus Verilog with a 200 MHz clock. A reference sequencer and a
reference memory in the testbench follow every clock edge and reset. Every failed check prints one
line, and the testbench always runs to its end and prints failures as its last figure. The model reads
its block figures from tests/cases/model_figures_tt.txt, the figures file that
`signoff sim signoff/loftra.toml model --corner tt` wrote at commit 9d6ca63 (schematic periphery,
drawn cell extracted).

Inputs change 1 ns after a rising clk edge. addr and din of the next access are changed only from
tick 4 of the running access, after its wordline has closed. The stimulus runs in this order:

- A power-up reset, then nine data patterns written into all 16 words and read back, with req held
  high through each group of 16 accesses.
- req raised in each of the eight ticks of a running read or write, ahead of a second read or write
  (32 cases).
- A reset in each tick of a read and of a write (16 cases), low from 1 ns to 3 ns after the edge.
  Every word is read after each one.
- Random reads and writes from a fixed seed through three and a half intervals of the refresh timer.
  req is held, dropped and raised again in a random tick, or dropped for up to 11 idle ticks.
- An idle stretch of the retention time plus two timer intervals with the clock running, after which
  every word is read again.

.. list-table:: Checks of the logic testbench
   :header-rows: 1

   * - check
     - when
     - rule
   * - phase outputs
     - every falling clk edge
     - pre_n, wen, rs, wl_en, se and busy equal the tick table of the Sequencer section, with rs in
       ticks 5 and 6 of a write. An unknown value fails.
   * - start spacing
     - every start seen on busy
     - at least eight ticks after the start before it, and exactly eight when req was high on the
       eighth edge
   * - read data
     - tick 5 of every read
     - dout equals the last value written to the word
   * - cut write
     - tick 5 of a read of a word whose write was reset in tick 2 or 3
     - dout is unknown. Such a word is not checked as data until it is written again, and the reads
       of the other words are checked as usual.
   * - refresh timer
     - end of the run
     - the number of timer ticks follows from first_tick_us and interval_us
   * - stimulus
     - ticks 2 and 3
     - addr and din hold the values taken at the start

The reset test (model/reset_tb.sv) applies 17 resets, one at power-up and one in each tick of a
read and of a write, with req low afterwards. pre_n, wen, rs, wl_en, se and busy must be 0 as reset
is released and after each of the next four rising edges. An output that is unknown or high counts
once per reset in unknown_outputs. dout is held by the sense latch and is not reset, so the test
reads word 5 after each reset and also counts dout if it is unknown after that read.

`make logic` runs both testbenches through scripts/logic_bench.py into build/logic, and the signoff
bench logic runs the same script in its own run folder. The script fails when a compile fails, a
simulation ends without $finish or passes 300 s, a log line is not understood, a figure is missing
or repeated, or the number of FAIL lines differs from the figure that counts them.

.. list-table:: Logic figures (`signoff sim signoff/loftra.toml logic`, commit c0779af, model)
   :header-rows: 1

   * - figure
     - value
   * - checks
     - 1426523
   * - accesses
     - 4650
   * - reads_checked
     - 2813
   * - cut_writes
     - 2
   * - timer_ticks
     - 22
   * - failures
     - 0
   * - resets
     - 17
   * - unknown_outputs
     - 0

Both testbenches together took 8.4 s of CPU time (`make logic`, commit c0779af).

The fault sequencer_write_refresh_short (tests/faults/sequencer_write_refresh_short.patch) decodes rs
of a write for tick 5 alone. With it applied to a clone at commit c0779af, the testbench gave 1825
failures, each one rs low in tick 6 of a write.

The first run found a gap in the model. A reset in tick 2 of a write before the falling clk edge,
where the model first samples wl_en, left the word unchanged, although the wordline had risen with
wen high. The model now makes the addressed word unknown when rst_n falls with wl_en and wen high and
no access open.

The testbench does not check:

- Delays within a tick, because the RTL outputs change at the clock edge with no delay.
- The synthesised or a placed netlist.
- A change of addr or din inside an access, which the model turns into a spoiled word.
- req or rst_n edges within 1 ns of a clock edge, and a reset held across a clock edge after power-up.
- The timing of dout, which the model bench compares with a transistor read.
- Strikes, and the model figures at corners other than tt.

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

Clock running
~~~~~~~~~~~~~

Standby holds clk low. With the 200 MHz clock running instead, req low and rst_n high, the
sequencer's flip-flops switch every cycle on vddl while the rest of the macro stays as in standby.
`make standby-clock` (bench standby_clock, `scripts/hold_macro.py standby_clock`) runs the standby
deck, the whole macro with every cell in its leakier value and the timer's tick replayed, and starts
the clock in the middle of the first interval. vdd and vddl are averaged apart over 190 whole cycles
just before the clock starts and over 190 cycles with it running, after the first 10 cycles of each
window. One window is enough, because the clock reaches only the sequencer and the refresh path
takes its tick from the timer.

.. list-table:: Standby at ff, 1.32 V, 85 C, with the clock stopped and running (`signoff sim signoff/loftra.toml standby_clock --corner ff --out build/standby-clock`, the command of make standby-clock, at commit d27335c), drawn cell extracted, periphery schematic
   :header-rows: 1

   * - supply
     - clock stopped (uA)
     - clock running (uA)
     - difference (uA)
   * - vdd
     - 1.526
     - 1.526
     - 0.000
   * - vddl
     - 0.318
     - 38.519
     - 38.201

The clock adds 38.2 uA on vddl and nothing on vdd, against the 24 to 32 uA that the Liberty clock
energy gave. The stopped window draws the 1.845 uA of the quiet share in CI run ci-820fcf6. Added
to the 2.083 uA of that run's standby row, a macro with the clock running would draw about 40.3 uA.
That sum was not simulated over whole intervals. The run gates nothing, and it took 22.0 CPU
minutes, the timer run included.

Corner crossings
----------------

`make crossings` runs the shortest bench of each block once at the three crossings outside the
signoff corners, into build/crossings: ss at -40 C and 1.08 V, ff at 85 C and 1.08 V, and ff at -40 C
and 1.32 V. The figures below are from that target at commit 8ff120b with the drawn cell extracted
(schematic periphery). The hold bench at ss -40 C and the sense bench at all three failed their
operating point there. The hold bench now carries the node shunt and the sense bench no longer
leaves the wcb node of its bitline load floating, and both were rerun with
`signoff sim signoff/loftra.toml BENCH --corner C --at ...`.

.. list-table:: Block benches at the crossings, drawn cell extracted
   :header-rows: 1

   * - figure
     - ss -40 C 1.08 V
     - ff 85 C 1.08 V
     - ff -40 C 1.32 V
   * - rfa width (ns)
     - 5.10
     - 5.57
     - 3.15
   * - rfp width (ns)
     - 1.55
     - 1.48
     - 0.86
   * - boost (V)
     - 0.301
     - 0.232
     - 0.286
   * - highest gate stress (V, rating 1.65)
     - 1.373
     - 1.321
     - 1.616
   * - rf of an unselected row during rfp (uV)
     - 1.4
     - 1.5
     - 2.1
   * - rfp end to wl rise (ns)
     - 2.75
     - 2.86
     - 3.74
   * - write refresh end before tick 7 (ns)
     - 7.06
     - 7.37
     - 8.40
   * - energy of one rfa pulse (pJ)
     - 4.38
     - 4.98
     - 7.24
   * - idle row-driver leakage (nA)
     - 5.3
     - 21.0
     - 9.6
   * - M10 / M11 overdrive after a flipping write (V)
     - 0.018 / 0.191
     - 0.331 / 0.606
     - 0.430 / 0.642
   * - M10 / M11 overdrive after a read (V)
     - 0.073 / 0.192
     - 0.397 / 0.629
     - 0.483 / 0.647
   * - refresh bench, lowest M10 / M11 overdrive (V)
     - 0.427 / 0.449
     - 0.322 / 0.444
     - 0.406 / 0.465
   * - refresh bench, restore margins a1 / a2 (V)
     - -0.435 / -0.557
     - -0.320 / -0.286
     - -0.406 / -0.458
   * - sense amplifier offset without mismatch (mV)
     - 1
     - 1
     - 1
   * - timer first tick, interval (us)
     - 12.0, 34.4
     - 7.3, 28.3
     - 18.6, 81.1
   * - timer current (nA)
     - 3.06
     - 7.80
     - 2.68

Three findings are kept open. At ss -40 C a flipping write leaves M10 with 18 mV of overdrive, as at
the ss corner's own cold end (rfp_boost on the pending list). At ff 85 C and 1.08 V the timer's
interval falls to 28.3 us, below the 30 us that the standby budget assumed. The idle row driver
leaked 21.0 nA at ff 85 C and 1.08 V, twice its figure at 1.32 V. That figure is the larger of the
two measured row drivers' supply currents averaged from 70 to 90 ns, after rfa and rfp have pulsed
both, and is not their DC leakage. A DC operating point of one row driver at ff 85 C (ngspice op by
hand, schematic, inputs held at the rails) gives 6.2 nA unaddressed and 9.3 nA addressed at 1.08 V,
against 8.9 and 12.4 nA at 1.32 V, so the leakage itself follows the supply. The window therefore
still holds the settling of the boosted nodes after the pulses, which is slower at 1.08 V; the
waveforms were not examined. The pulse bench at ff 85 C and 1.08 V on commit 9cac1d1 gave 16.6 nA
for the addressed and 7.1 nA for the unaddressed driver in that window (signoff sim
signoff/loftra.toml pulse --corner ff --at vdd=1.08, schematic).

The signoff corners fix the passives with the transistors, so the passives were crossed by hand for
the timer alone, whose interval is set by a MIM capacitor. The timer deck that signoff sim wrote at
ff 85 C on commit cc72b7d was run with the library sections of the other passive corner (ngspice by
hand, schematic):

.. list-table:: Refresh timer with crossed passives
   :header-rows: 1

   * - devices
     - passives
     - first tick (us)
     - interval (us)
     - current (nA)
   * - ff, 1.32 V, 85 C
     - bcs (the signoff corner)
     - 10.9
     - 31.5
     - 9.5
   * - ff, 1.32 V, 85 C
     - wcs
     - 17.7
     - 36.4
     - 9.3
   * - ss, 1.08 V, -40 C
     - bcs
     - 9.6
     - 31.3
     - 3.0
   * - ss, 1.08 V, -40 C
     - wcs
     - 12.0
     - 34.4
     - 2.9

The interval moves by up to 16 % with the capacitor. At ff 85 C, where a1 and a2 drift fastest,
retention kept 0.46 and 0.53 V of M10 and M11 overdrive at the 31.5 us interval (CI run
ci-fa44e7d); retention with the 36.4 us interval of wcs passives was not run. The macro benches
were not run with crossed passives.

Cell layout
-----------

layout/cell13t.tcl draws the 13T cell in Magic with the kit's device generators, wires it on Metal1
and Metal2 and puts the 2.8 x 2.8 um MIM capacitor of d over the cell, with its bottom plate on vss.
bl, blb, wcb, vdd and vss run vertically on Metal2 and wl, wlb, rf and rfb horizontally on Metal1.
wcb runs with the bitlines, because it comes from the column's write driver. layout/tile.tcl tiles
the cell 2 by 2, mirrored in both directions, and its own netlist lets LVS check the abutments.
signoff/cell13t.toml judges the cell and the tile by the kit's KLayout DRC, netgen LVS and a
capacitance-only extraction, with one row, the read current of the extracted cell in its weaker
value (at least 2 uA at both temperature ends). A deliberate slip in the script, the via that joins
the M4 and M12 gates to d left out, is a planted fault that LVS catches.

d and a2 are placed at opposite corners, so that a single particle track must cross most of the cell
to collect charge on both. a2, the diffusion shared by M8 and M7, is in the lower left corner on the
bottom NMOS row with M2. M1, M11 and M9 form an NMOS row along the top edge, outside the n-well, and
M10 is turned a quarter at the top right of the PMOS rows, so that its d diffusion is one strip just
below that row. M4, M12 and M13, then M3, then the loop devices M6 and M5 fill the rows between.
Each corner holds a gate of a net that is driven from the other: the gate of M11 is a2, and M1
shares wl with M7. a2 therefore climbs a Metal2 column of its own to the top row, and wl climbs a
column at the right edge from its track at the bottom. The two enter the top row from opposite
sides, because side by side they coupled 1.24 fF of wl onto a2 (0.05 fF now).

The cell is 5.5 um along the wordline and 8.83 um along the bitline (48.6 um2) against the 5 x 4 um
that the first wire-load estimate assumed and the 5.5 x 9.92 um of the first drawn placement, in
which d and a2 were 2.34 um apart. The top row grew by 0.2 um when M11 and M9 were widened to 0.5 um
(Strike benches). The 3 um long M3 and the 2 um wide M10 set the width, and each
NMOS row needs a wiring channel of its own. The extraction adds 5.8 fF of wiring on d, 3.7 fF on
db, 2.1 fF on a1 and 2.3 fF on a2, and 2.1 fF on bl and 2.6 fF on blb a cell. The first placement
had 5.5, 4.0, 1.0 and 1.3 fF on d, db, a1 and a2, so the wires that now cross the cell double a1
and a2. wl carries 3.6 fF a cell against 2.1 fF, because it climbs to M1.

Every macro bench now simulates the extracted cell through its layout key in signoff/loftra.toml.
The estimated wire loads keep only the periphery part of each line (20 um of bitline and wcb, 10 um
of wordline) and the lines across the cells that a bench models as load devices, at the drawn pitch.
In those cells wl also counts its 8.8 um climb to M1. The DICE reference is not drawn and keeps its
estimated node wires.

The read current of the extracted cell is at least 18.1 uA, at ss 85 C (`signoff run
signoff/cell13t.toml`). The spacing of the weak pair is measured on the drawn layout by `make
layout-report`: the drains on d and on a2 are 5.98 um apart, and the nearest d diffusion is the M10
strip. A DICE cell would need its x1 to x4 pair drawn 5.98 um apart for the same shared charge. In
the proportions of the source's layouts (Lin, Kim and Lombardi, Section V) a DICE cell of this area
would have that pair 5.25 um apart, and it would need about 56.6 um2 to reach 5.98 um.

With this placement extracted, the charge ratio at ss is 1.819 (25.1 fC on the 13T cell against
13.8 fC on the DICE reference, `signoff sim signoff/loftra.toml strike2 --corner ss`) against 1.797
with the first placement. rw at tt reads and writes with no error, and the read-disturb rises of db
and d are 0.260 and 0.242 V against 0.258 and 0.252 V (`signoff sim signoff/loftra.toml rw --corner
tt`), both with M11 and M9 still 0.3 um wide. With them at 0.5 um the extracted charge ratio is 1.925
(25.6 against 13.3 fC, the reference now at equal width) in CI run ci-fa44e7d, and the extraction
gives the same wiring on d, db, a1 and a2 to 0.05 fF.

Layout failures met:

- Saving the cell under its build path renamed the top cell, so no cell13t was found in the GDS.
  The GDS is now written before the folder is changed.
- Magic's generators place a device's bounding box at the cursor. Each device is re-placed with the
  diffusion offset taken from the generator's own rules.
- The gate poly of M10 ran 0.18 um past its diffusion onto the top poly contact of M3 and shorted d to
  a1. M10 moved up by 0.3 um.
- Metal1 pads on lone vias and the Metal3 and Metal4 pads of the MIM stack were under the minimum
  area. The pads are longer.
- Via4 must stay 0.81 um from the MIM and TopVia1 1.17 um from its contacts, and TopMetal1 must be
  1.64 um wide. The bottom plate has a vss tab and the d strap is full width.
- The KLayout deck alone flagged the pSD area of the substrate tap, and enlarging every tap broke the
  n-tap rules. The taps are sized by type.
- In the tile, vdd and vss of each column meet only in the periphery, so both pieces are labelled
  and joined at the level above.
- wcb beside bl coupled 2.06 fF a cell onto bl. wcb moved out, and the coupling is now 0.97 fF.
  In the opposite-corner placement wcb runs left of vss and no longer faces bl.
- The generator's n-well of M6 reached 0.08 um past the left edge, so the cell measured 5.58 um
  wide. The loop devices, M3 and the db column moved right by 0.08 um.
- The pads of n9 and of d in the top row lie between poly contacts and tracks and were under the
  minimum Metal1 area. n9 is widened, and the d pad grows upwards.
- The wcb via at the top edge was 0.2 um from its mirror image in the tile, under the 0.22 um Via1
  space. wcb now ends at the poly contact of M9, away from the edge.
- The via pads of the a1 jumper over the vdd track of M10 first left a 0.1 um Metal1 notch beside
  the a1 contact of M5 and then a corner 0.16 um from the db pad. The jumper now continues the line
  of the db column above its end.
- Two Via1 cuts 0.22 um apart, at the end of the db column and the foot of the a1 jumper, were read
  by Magic's GDS input as one via, so LVS found db shorted to a1 while the KLayout DRC passed. The
  db via sits lower, and the cuts are 0.26 um apart.
- The a2 and wl wires ran side by side into the top row and coupled 1.24 fF of wl onto a2. wl moved
  to a column at the right edge and reaches M1 from the right.
- With wl at the right edge its lower via had its Metal2 pad 0.2 um from its mirror image in the
  tile. The wl column moved 0.05 um in.
- The substrate tap of the top row was 0.22 um from the n-well, under the 0.24 um of NW.f. Above the
  loop devices the n-well covers only M10.
- With M11 at 0.5 um the generator's poly contact of M1 came 0.06 um from the M11 diffusion (Cnt.e
  asks 0.14 um) and its Metal1 0.1 um from the a2 track. M1 now takes no generator contact. Its gate
  poly runs down to a contact on the a2 track's line, as the contact of M11 does.

Macro
-----

Macro benches
~~~~~~~~~~~~~

The macro benches (rw, access, power) simulate spice/macro_critical.sp: rows 14 and 15 with all 16
columns, column 15 with all 16 cells, the decoder with its 16 row drivers, the pulse generator, the
phase buffers and the synthesised sequencer on vddl. The other cells appear as lumped load devices
on the bitlines (spice/cell_loads.sp, bitline_load) and on the lines of rows 0 to 13
(wordline_load). The critical-path subcircuit held 2301 transistors in the netlist of CI run ci-b2f737e, before the
refresh path was added. The standby bench simulates the whole array, spice/macro.sp. Each macro
netlist is a core with a tick port (macro_critical_core, macro_core) and a wrapper that adds the
refresh timer. rw, access and power simulate the wrapper. retention and standby simulate the core with
the timer's own tick replayed, as described in the Refresh section. Inputs come from PWL sources through kit buffers on a bench supply, so their
current is not counted, and every dout drives a kit buffer and 7 fF of wire.

The overlap bench (scripts/overlap.py) simulates the same core with a replayed tick placed in each of
five accesses of word 15, so that an rfa pulse spans a wordline edge of that word: the fall of a
write of ffff, then the rise of a read of ffff, a write of 0000, a read of 0000 and a write of ffff,
with the tick 3.5, 3.0, 1.5, 2.0 and 2.5 ns before the clock edge of the wordline. Every write
flips all 16 cells of the row, so the charge that the cells couple onto rf and rfb adds up in one
direction. The bench fails when an rfa pulse does not span its edge. It prints the largest voltage
between the gate and any terminal of every device of row 15's driver and of M5 and M8 of the 16
cells of the row, from the first access on, with the devices that carry it (scripts/gate_stress.py,
which takes the devices and their nets from the netlist that signoff writes), and the errors of its
two reads. Only rows 14 and 15 start from .ic, with a 1e13 ohm node shunt for the rest, and it
steps at most 200 ps.

Each bench's stimulus and its expected data come from one access schedule in
scripts/measure_macro.py, from which scripts/stimulus.py writes the sources at build time. The
measurement reads the raw file that the deck writes (ASCII, or binary for the long holds) and fails
on a missing signal, a truncated or garbled file, or a read without a dout edge in its own window.
Each written word starts at the inverse of its first write and dout at the inverse of the first read,
and the reads are ordered so that every read moves every dout bit. A unit test freezes the critical
bit in each read of rw in turn and checks that each one is counted as an error.

The macro benches run at the simulator's default relative tolerance (1e-3) in place of the
project's 1e-4, which halved the rw run at tt from 12.3 to 6.1 CPU minutes. The read-disturb levels
of rw moved by under 5 mV and the errors stayed at 0 (rw at tt, both tolerances, schematic). The
same change with a 200 ps step limit cut a cellrw run at ss from 23 s to 6 s, and moved its splits by
1 mV and se_dout_ns by 0.02 ns.

Read disturb
~~~~~~~~~~~~

rw prints the highest level of d and of db of cell 15 in column 15 over the reads of word 15 in
which that node is the low one (disturb_d_v, disturb_db_v), and beside each the static level at which
that node flips the cell (flip_d_v, flip_db_v). The flip levels come from a small deck that the post
script runs on the bench's own cell netlist (scripts/flip_level.py). It holds two cells in read
conditions, with wl high, wlb low, rf and rfb off and both bitlines at vdd, so that M6 and M7 copy db
into a1 and a2. One cell holds 0 with d forced and the other holds 1 with db forced, and a DC sweep
takes both forced nodes from ground to vdd in 1 mV steps.

The current that each cell returns through its forcing source changes sign twice on the way up. At
the first level the cell holds the node against the bitline, and above the second it drives the node
on to the other rail. The second is the flip level. For d it is the rising threshold of the Schmitt
inverter, and for db it is the level at which a1 and a2, following db, have pulled d down to the
falling threshold. Because a1 and a2 follow db in full here, which a read wordline of about 1 ns does
not allow, the flip level of db is lower than that of a real read. The deck takes its models from
the corner that signoff names to the post script, since a deck bench leaves no header file, and
its run took 0.35 CPU seconds at tt against 382 s for the rw transient.

.. list-table:: Read disturb against the flip level (`signoff sim signoff/loftra.toml rw --corner C --out build/rw-C` at commit 819bf49), drawn cell extracted, periphery schematic
   :header-rows: 1

   * - corner
     - disturb_d_v
     - flip_d_v
     - disturb_db_v
     - flip_db_v
   * - tt
     - 0.181
     - 0.724
     - 0.256
     - 0.564
   * - ss
     - 0.153
     - 0.650
     - 0.208
     - 0.517

Both runs read and wrote with no error. The smallest margin is that of db, 0.31 V at both corners,
where the rise reaches 0.45 of the flip level at tt and 0.40 at ss. With the bitlines held at vdd the flip deck holds d at 0.194 V
and db at 0.266 V at tt, and 0.147 and 0.212 V at ss, close to the rises in the transient.

CI run ci-d53b870 ran rw at every corner with the flip levels (errors 0 at each):

.. list-table:: Read disturb against the flip level, rw in CI run ci-d53b870 (V), drawn cell extracted, periphery schematic
   :header-rows: 1

   * - corner
     - disturb_d_v
     - flip_d_v
     - disturb_db_v
     - flip_db_v
   * - tt
     - 0.181
     - 0.724
     - 0.256
     - 0.564
   * - ss
     - 0.153
     - 0.650
     - 0.208
     - 0.517
   * - ff
     - 0.231
     - 0.795
     - 0.361
     - 0.572
   * - sf
     - 0.159
     - 0.700
     - 0.187
     - 0.554
   * - fs
     - 0.159
     - 0.664
     - 0.207
     - 0.501

The smallest margin is that of db at ff, 0.21 V, where the rise reaches 0.63 of the flip level.

Full 16-word pattern
~~~~~~~~~~~~~~~~~~~~

`make pattern16` (bench pattern16, scripts/pattern16.py) runs the whole core, spice/macro.sp, with
the drawn cell extracted in all 256 places. It writes a checkerboard into words 0 to 15, reads them
back in the same order, writes the inverse and reads it back from word 15 down, 64 accesses 40 ns
apart. Every word starts at the inverse of its first write, and every read moves every dout bit.
Six refresh ticks are placed into accesses, replayed through the real refresh pulse generator and row
drivers, so that an rfa pulse meets a write's wordline, a write's own refresh, a read's own refresh,
a read's wordline, the middle of a write and a read's sensing. They are placed by hand and not timed
by the refresh timer.

One run of all 64 accesses on the whole array was stopped after more than 60 CPU minutes at tt,
so the pattern runs as four segments of 16 accesses on parallel simulators. Each segment starts by
.ic from the words that the segments before it leave, with a1 and a2 at the estimated written levels
of the other benches, and ends with d of every cell checked against its word. A write is therefore
proved at the end of its own segment even where no read follows it there, but the level history of
a1 and a2 does not cross a segment boundary. errors counts wrong or mid-rail dout bits, cells whose d
is off its word, and any overlap of precharge and write driver.

.. list-table:: make pattern16 (drawn cell extracted, periphery schematic)
   :header-rows: 1

   * - run
     - corner
     - reads
     - rfa pulses
     - read errors
     - cell errors
     - CPU minutes
   * - commit 1476d35, first placement (d and a2 2.34 um apart), M11 and M9 0.3 um
     - tt
     - 32
     - 6
     - 0
     - 0
     - 134.07
   * - commit fa44e7d, opposite-corner placement, M11 and M9 0.5 um, periphery of supply power attempt 3
     - tt
     - failed
     -
     -
     -
     -
   * - commit c90cb45 with the 100 ps step limit of commit 62269d8, before the KLU solver
     - tt
     - 32
     - 6
     - 0
     - 0
     - 160.87
   * - commit 9cac1d1, with the KLU solver
     - ss
     - 32
     - 6
     - 0
     - 0
     - 119.01
   * - commit 2d61767, with the KLU solver and the step limits of commit 820fcf6
     - ff
     - 32
     - 6
     - 0
     - 0
     - 122.06
   * - commit 2d61767
     - fs
     - 32
     - 6
     - 0
     - 0
     - 113.54
   * - commit 427f050, with the same code as commit 820fcf6
     - sf
     - 32
     - 6
     - 0
     - 0
     - 104.49

On commit fa44e7d (`STRIKE_WORKERS=3 signoff sim signoff/loftra.toml pattern16 --corner tt`, which
shared the machine with a CI run) segments 0 and 2 both stopped at 505 ns with a time step too small,
reported at the kit buffer that drives clk (segment 0) and rst_n (segment 2). In both segments 505 ns
is the clock edge of tick 3 in the write of word 12, inside its wordline. The bench counts such a stop
as a failure. Segments 1 and 3 were stopped by hand after about 40 and 10 CPU minutes, so that a later
CI run had the machine alone. The run of commit 1476d35, with the same bench, passed the same writes,
so the cause lies in a change between the two (the wider M11 and M9, the opposite-corner layout, or
the periphery of supply power attempts 2 and 3) or in the solver alone. The raw file of segment 0 up
to the stop shows the write going on normally: d of word 12 moves from 1.2 to 0.08 V in column 0 and
from 0 to 0.84 V in column 15, and the supply current falls from 1.5 mA to 0.15 mA. The solver
reached the clock edge at 505 ns after steps that had grown to 0.8 ns, and the next step collapsed
there. That points to the solver, but it has not been shown.

The segments then ran with a time step of at most 100 ps, as in rw, in place of a whole tick
(`STRIKE_WORKERS=4 signoff sim signoff/loftra.toml pattern16 --corner tt`, 43 minutes on four
simulators) and passed, with every read right and every cell holding its word at the end of each
segment. `PATTERN_CORNERS=ss make pattern16` on commit 9cac1d1 passed as well, in 35 minutes, and so did
ff and fs on commit 2d61767 (`STRIKE_WORKERS=4 signoff sim signoff/loftra.toml pattern16 --corner
C`, the two corners at once, 30 to 38 minutes), and sf on commit 427f050 (27 minutes), so the
pattern has passed at every corner. A run
with the tick as the step limit and the hold benches' 1e13 ohm node shunt stopped
sooner, at 45 ns in segment 0 and 25 ns in segment 1, again with a time step too small at the kit
buffer that drives clk, so the shunt was not kept. A short copy of segment 0 with the writes of words
10 to 12 alone and the tick as the step limit passed, which points to the solver's history rather
than to the write of word 12. ngspice applies every .ic node in each operating-point iteration by a
search over every node, which cost rw 0.12 s an iteration (CPU time of CI below); a segment carries
1312 .ic nodes on the whole array, so its operating point is likely a large share of its time, but
that was not measured.

Reset during an access
~~~~~~~~~~~~~~~~~~~~~~

`make reset-run` (bench reset_run, scripts/reset_run.py) drives rst_n low for one clock at each
tick of a write and of a read on spice/macro_critical.sp, the access benches' slice with its refresh
timer, with the drawn cell extracted in every place. Each of the 16 cases writes the checkerboard
(5555) into word 15 and its inverse (aaaa) into word 14, then starts a third access on word 15 at
90 ns, a write of aaaa or a read. rst_n falls 1.25 ns after the clock edge that starts the tick and
rises 5 ns later. req falls after the start edge of that access, so that no access follows the
reset, and the clock stops after 130 ns. The quiet current is the vdd and vddl supply current
averaged from 145 to 185 ns with the clock held low. At 185 ns every watched node must be outside
0.1 to 0.9 vdd: the phase lines, rfp and rfa, busy and the sequencer's inner flip-flops, wl, wlb,
rf and rfb of rows 14 and 15, bl, blb and wcb of columns 0 and 15, every dout, and d and db of the
32 cells of words 14 and 15. The clock restarts at 200 ns for reads of words 15 and 14. After a cut
read, word 14 is read first and dout starts at the checkerboard, so that every read-back moves every
dout bit whether or not the cut read reached se.

A cut read must leave both words as they were written. A cut write may leave word 15 old or new,
but whole, and word 14 old. errors counts the read-back bits that differ from those words, taking for
word 15 of a write the one of its two words that it is nearer to, and the cell count takes d at 185 ns
against the same words. A case misses on any error, cell off its word or node between the rails, and
the run then exits with 1 after printing every case.

.. list-table:: make reset-run at tt, 1.2 V, 25 C (drawn cell extracted, periphery schematic)
   :header-rows: 1

   * - cut access
     - reset at tick
     - word 15 reads
     - read-back errors
     - cells off the word read back
     - nodes between the rails
     - quiet current (uA)
   * - write
     - 0
     - 5555 (old)
     - 0
     - 0
     - 0
     - 0.049
   * - write
     - 1
     - 5555 (old)
     - 0
     - 0
     - 0
     - 0.050
   * - write
     - 2
     - aaaa (new)
     - 0
     - 9
     - 9
     - 154.98
   * - write
     - 3
     - aaaa (new)
     - 0
     - 0
     - 0
     - 0.050
   * - write
     - 4
     - aaaa (new)
     - 0
     - 0
     - 0
     - 0.051
   * - write
     - 5
     - aaaa (new)
     - 0
     - 0
     - 0
     - 0.056
   * - write
     - 6
     - aaaa (new)
     - 0
     - 0
     - 0
     - 0.056
   * - write
     - 7
     - aaaa (new)
     - 0
     - 0
     - 0
     - 0.056
   * - read
     - 0
     - 5555
     - 0
     - 0
     - 0
     - 0.049
   * - read
     - 1
     - 5555
     - 0
     - 0
     - 0
     - 0.049
   * - read
     - 2
     - 5555
     - 0
     - 0
     - 0
     - 0.048
   * - read
     - 3
     - 5555
     - 0
     - 0
     - 0
     - 0.109
   * - read
     - 4
     - 5555
     - 0
     - 0
     - 0
     - 0.117
   * - read
     - 5
     - 5555
     - 0
     - 0
     - 0
     - 0.122
   * - read
     - 6
     - 5555
     - 0
     - 0
     - 0
     - 0.122
   * - read
     - 7
     - 5555
     - 0
     - 0
     - 0
     - 0.122

`make reset-run` with RESET_CORNERS=tt, on the code of commit 6fc8149, simulated all 16 cases in
73.0 CPU minutes, two at a time. It was not run at ss or any other corner.

Every read case passed. The read-backs return both words, every watched node sits at a rail and the
quiet current is 0.048 to 0.122 uA. A read cut at tick 3 or later draws about 0.12 uA against
0.05 uA for the earlier ones, and the cause was not looked into.

The table was first judged by a rule that asked every write case for the old word, so the six write
cases that had reached the cell missed although their word reads back the new data in full. The rule
is now the one above, and the same raw files judged again by scripts/reset_run.py at commit
9ec5fad leave one miss, the write cut at tick 2. At ticks 3 to 7 every node is at a rail and the
quiet current is that of the idle slice, so the word simply holds the new data. At tick 7 the write
had already ended. A write cut at tick 0 or 1 leaves the old word.

The reset at tick 2 is the case of review finding R10, and it is a real miss. rst_n falls 1.25 ns
after wl_en rises, so the wordline is cut after the write driver has moved d, and the write's own
refresh in ticks 5 and 6 never comes. In the eight cells that went from 1 to 0 (the even columns),
d stays at 0.690 V, and in column 15, which went from 0 to 1, d stays at 1.079 V with a1 at 0.863 V
(0.598 V after a whole write) and a2 at 0.03 V. The slice draws 155 uA in standby, against
0.05 uA in the other write cases. The read-back refreshes the word and returns aaaa. In the run the
state lasts until that read, and without an access it would last until the next tick of the refresh
timer, up to one interval. a1 and a2 of the even columns were not saved, so the device that holds d
at 0.69 V has not been identified. No circuit change was made. The datasheet already allows rst_n
only while busy is low or at power-up, and asks for a word cut by a reset to be rewritten, which
this run bears out.

CPU time of CI
~~~~~~~~~~~~~~

The CI run of commit 84fb2e7 took 248 CPU minutes against the budget of 200. Four changes, each run
at one corner against the bench before it, cut the benches without changing what they judge:

- strike1 runs its strikes at reltol 1e-3 and leaves the struck word's own access to
  `make strike1-access` (Strike benches above): 11.68 to 6.62 CPU minutes at tt.
- The timer bench and the timer run inside retention, standby, strike1 and strike2 end after the
  fall of their fourth tick, by ngspice breakpoints, in place of running to 300 or 400 us. The
  timer run alone at tt (the deck that strike1 wrote at commit 132d29f, run by hand with and without
  the breakpoints, schematic) took 56 s against 71 s and gave the same ticks within 1 ppm; the
  timer bench at tt (signoff sim signoff/loftra.toml timer --corner tt with the change of commit
  eca4446, schematic) took 52 and 44 s at -40 and 85 C and gave the same first ticks as the table of
  the Refresh section, 15.23 and 15.68 us.
- The operating point of the macro benches, which starts with gmin stepping, steps gmin by a factor
  of 2 in place of 10: 198 to 125 CPU seconds for rw at fs -40 C, 134 to 106 for access at ss -40 C
  (the transient's operating point alone: the decks that signoff sim wrote for rw and access at
  commit eca4446, run by hand to 0.2 ns, drawn cell extracted, periphery schematic). rw at tt with
  the change (signoff sim signoff/loftra.toml rw --corner tt, commit e76352d) gave errors 0 and the
  same read-disturb rises as before, 0.25785 and 0.2523 V, in 7.5 CPU minutes against 8.4.
- A 1e13 ohm shunt in rw did not shorten that operating point (195 s without, 198 s with, at fs), and
  the direct operating point with the shunt took 661 s before it converged, so neither was kept.
  A maximum step of 400 ps or 1 ns in rw at tt saved 7 % (410 s against 443 s, same deck by hand),
  and was not kept either.
- In CI run ci-e76352d, on 8 cores, the shell's `times` printed 180.5 user and 0.7 system minutes
  for the whole of .ci/run, while the CPU minutes that the benches report sum to 183.6; the two are
  counted differently (the benches' own rusage against the shell's children), and both are under
  200.
- On a fresh clone of commit b3144d3, with the machine otherwise idle, .ci/run took 33 minutes, 211.9
  user and 0.7 system CPU minutes, and the benches report 213.8 (rw 55.5, retention 43.0, strike1
  31.1, access 18.7, strike2 16.8, standby 12.7, cellrw 12.0, power 10.3, timer 8.9, pulse 4.7). That
  is over the 200 allowed, mostly in rw and retention after the read wordline gating and the cell
  changes, and is on the pending list. The run of commit fa44e7d before it shared the machine with a
  pattern16 run and reported 274.8 user minutes, which is not a measure of CI alone.

The rw deck that signoff sim wrote at tt on commit c90cb45, run by hand with `rusage all` (drawn
cell extracted, periphery schematic), showed the following.

- The transient's operating point took 147 s, against 21 s for `op` on the same deck, with the same
  1040 gmin-stepping iterations. With the .ic lines taken out it took 24 s. ngspice applies each .ic
  node in every operating-point iteration by a search over every node of the matrix, so the 262 .ic
  nodes of rw cost about 0.12 s an iteration on its 10904 equations. Source stepping in place of gmin
  stepping took 108 s, a direct operating point fell back to gmin stepping and took 165 s, and a gmin
  factor of 4 took 183 s.
- With the KLU solver (`.option klu`) the whole rw run took 473 s against 656 s, over the same 5706
  time points, and gave the same errors and read-disturb rises (0.25625 and 0.18081 V). The
  operating point took 85 s of that, the matrix factor time fell from 52 to 15 s and the load time
  from 442 to 366 s. KLU is now an option of every bench of the macro configuration. The timer bench
  at ff gave the same intervals with it (31.5 and 81.1 us at 85 and -40 C).
- A maximum step of 500 ps or 1 ns in rw at tt cut the transient from 522 to 452 s and moved the
  read-disturb rises by under 1 mV.

The CI run of commit e3d3f0a (`.ci/run` on a fresh clone beside ../shared, empty HOME, nothing else
running) still took 201.5 user and 0.8 system CPU minutes, with the KLU solver, the equal-area DICE
search in strike2 and the phase buffers in cellrw. The benches' own report, 205.2 minutes (rw 44.5,
retention 39.7, strike1 35.3, strike2 19.9, access 16.1, cellrw 15.1, timer 12.5, power 10.5,
standby 5.8, pulse 5.7), takes the elapsed time of every deck run, which exceeds its CPU time while
more runs than cores share the machine. Two more changes followed, each compared at one corner
(drawn cell extracted, periphery and DICE schematic):

- rw, access and power step at most 500 ps. access at ss -40 C gave 6.2982 ns against 6.29889 ns,
  read_errors 0, in 347 s against 465 s (signoff sim signoff/loftra.toml access --corner ss --at
  temp=-40), and power at tt 121.37 uW against 121.604 uW, read_errors 0 and 8 wordline pulses, in
  422 s against 629 s (signoff sim signoff/loftra.toml power --corner tt). The second figures of
  each pair are from the CI run above, under its load.
- The strike slices step at most a 250th of their length in place of a 1000th; every strike,
  tick and refresh pulse already has its own time points, so the limit only serves the float
  between them. strike1 at sf (`STRIKE_WORKERS=3 signoff sim signoff/loftra.toml strike1 --corner
  sf`) gave the same 70 outcomes, upsets 5, recovery_ns 4.857 and off_rail_v 0.1124, with single
  recoveries moved by at most 0.01 ns, in 3.80 s a run against 4.89 s (5.49 CPU minutes against
  6.86). strike2 at ss gave the same 62 pair brackets and the same ratios (1.9248, 0.4961 and
  0.3596) in 16.62 CPU minutes against 19.84.

The CI run of commit 820fcf6 (run ci-820fcf6, a fresh clone beside ../shared, empty HOME, nothing else
running; drawn cell extracted, periphery schematic) took 28 minutes, and the shell's `times`
printed 175.9 user and 0.7 system CPU minutes, under the 200 allowed. The benches reported 177.1 minutes: rw 39.1, retention 36.7, strike1 29.0, cellrw
15.8, strike2 15.3, access 12.7, timer 9.5, power 8.5, standby 5.6 and pulse 4.8. Its row figures
match those of the run of commit e3d3f0a except supply_power, 121.37 against 121.60 uW, and read
access at ss, 6.298 and 6.296 ns against 6.299 and 6.294 ns at -40 and 85 C.

The macro benches' time goes into the kit's PSP model evaluation of 2837 devices in the critical
path (16 row drivers of 56 devices, 896 in all, the sequencer 434, the columns 1283): at tt rw spent
437 of its 496 s loading the matrix over 5645 time points.

Supply power
~~~~~~~~~~~~

supply_power is missed at tt: 107.6 uW against 100 uW. To find where it goes, a scratch copy of the
power bench gave each block of the macro core its own vdd source (power at tt, schematic, the
averages over 10 to 330 ns). That copy is not part of the project.

.. list-table:: Supply current of the power bench by block, tt, schematic
   :header-rows: 1

   * - block
     - current (uA)
     - power (uW)
   * - columns (cells, precharge, write drivers, sense amplifiers, dout buffers)
     - 51.1
     - 61.3
   * - phase buffers (pre_n, wen, se, wl_en and the selected wordline through it)
     - 24.6
     - 29.5
   * - access pulse generator (rfp, which also charges rf of the selected row)
     - 7.8
     - 9.4
   * - decoder and row drivers
     - 6.2
     - 7.4
   * - refresh pulse generator, timer and the rest
     - under 0.01
     - under 0.01

The se line carries about 21 fF in each sense amplifier (the 4 um tail pair and the four reset
devices), and a read lets the selected bitline of every column fall for the whole of ticks 2 and 3,
so most of the column energy is the full bitline swing that the precharge restores.

The first attempt took the se buffer from sg13g2_buf_8 to buf_4 and the wen buffer from buf_4 to
buf_2. The phase buffers fell by 0.45 uA, but the columns rose by 0.74 uA because the slower se edge
lets the sense amplifiers draw more crossing current, so the total rose. The buffers were left as
they were.

With the drawn cell the bench gave 135.05 uW (signoff sim signoff/loftra.toml power --corner tt
--out build/p_base). A second scratch copy of that deck gave a vdd source to each group of devices
and integrated each current over the eight ticks of the second write and the second read. It is not
part of the project either. The figures below are from the schematic periphery with the extracted
cell.

.. list-table:: Energy of the power bench by group, tt, before attempt 2
   :header-rows: 1

   * - group
     - write (fJ)
     - read (fJ)
     - power (uW)
   * - precharge (bitline restore in tick 5)
     - 1208
     - 1257
     - 30.6
   * - write drivers (wcb restore in tick 4, bitline hold in tick 2)
     - 1712
     - 29
     - 21.4
   * - sense amplifiers and dout buffers
     - 58
     - 1340
     - 17.4
   * - cells (tick 2 of a write)
     - 1372
     - 16
     - 14.6
   * - wl_en buffer with the selected wordline
     - 743
     - 744
     - 18.6
   * - access pulse generator
     - 447
     - 451
     - 11.2
   * - decoder and row drivers
     - 311
     - 301
     - 8.4
   * - se buffer
     - 0
     - 529
     - 6.7
   * - pre_n, wen and rs buffers
     - 353
     - 139
     - 6.2
   * - refresh pulse generator and timer
     - 0
     - 0
     - under 0.01

A read takes the selected bitline of every column from 1.21 V to 0.11 V within 2.5 ns of the
wordline rise, so the full swing is reached in tick 2 and the second wordline tick adds nothing. When
se rises, the input pair kicks the high bitline from 1.17 to 0.94 V. A write spends 1.24 pJ in the
cells while M1 fights M10 until a1 rises, and 1.19 pJ in the write drivers to recharge the 16 wcb
lines (about 52 fF each). Both follow from the cell and the wcb wire and were not changed.

Attempt 2 resized the periphery that every access drives. The sense amplifier tail M1 and M26 went
from 4 um to 2 um, the row driver's M7 from 12 um to 6 um and its NAND3 NMOS M4 to M6 from 2 um to
1 um, and the wl_en last stage from 24 um and 8 um to 12 um and 4 um, with sg13g2_inv_2 in place of
inv_4 before it. The power fell to 126.00 uW with read_errors 0 and wl_pulses 8 (signoff sim
signoff/loftra.toml power --corner tt --out build/p2_tt). The energy per access of the bench's vdd
current fell from 5.95 to 5.70 pJ in a write and from 4.85 to 4.38 pJ in a read. Wordline 15 now
crosses vdd/2 0.82 ns after the clock edge of tick 2 against 0.69 ns before. rw at tt gave errors 0,
read_errors 0, overlap_ns 0, disturb_db_v 0.25734 and disturb_d_v 0.25132 (signoff sim
signoff/loftra.toml rw --corner tt --out build/rw2_tt).

Attempt 3 ends the read wordline early. The phase buffers drop wl_en three delay cells
(sg13g2_dlygate4sd3_1) after it rises unless wen is high, so a write keeps both ticks. The bitlines
then float with their split until se. The power fell to 121.92 uW with read_errors 0 and wl_pulses 8
(signoff sim signoff/loftra.toml power --corner tt --out build/p3_tt). A read now takes 3.98 pJ and a
write 5.77 pJ, because the delay cells switch in every access. Wordline 15 of a read stays above vdd/2
from 10.85 to 11.87 ns of its access. rw at tt gave errors 0, read_errors 0, overlap_ns 0,
disturb_db_v 0.25596 and disturb_d_v 0.25095 (signoff sim signoff/loftra.toml rw --corner tt --out
build/rw3_tt).

The pulse was sized on a scratch copy of cellrw whose wl_en came through the new gating, with 15 idle
row drivers and the decoder wire on it (schematic periphery, extracted cell, not part of the
project).

.. list-table:: Read wordline pulse of attempt 3, scratch cellrw
   :header-rows: 1

   * - corner
     - wordline above vdd/2 (ns)
     - read1_split_mv
     - read0_split_mv
     - se_dout_ns
   * - tt
     - 1.07
     - 454.5
     - 513.2
     - 0.478
   * - ss, 1.08 V, -40 C
     - 1.45
     - 308.6
     - 288.2
     - 0.732
   * - ss, 1.08 V, 85 C
     - 1.65
     - 355.5
     - 393.2
     - 0.754
   * - fs, 1.08 V, -40 C
     - 1.20
     - 394.1
     - 409.7
     - 0.586
   * - fs, 1.08 V, 85 C
     - 1.40
     - 444.6
     - 513.7
     - 0.609

Two delay cells gave a wordline of 0.71 ns at tt and splits of 152 and 172 mV at ss -40 C, at the
150 mV of the read budget, so that version was not kept. With three the margin is smaller than
before: the split at se falls from over 1 V to 288 mV at ss -40 C, which is about twice the budget
and over twenty times the largest offset sigma, and se to dout at ss 85 C rises from 0.545 ns with
a full split to 0.754 ns. Read access at ss -40 C stayed at 6.29 ns against 6.28 ns, with
read_errors 0 (signoff sim signoff/loftra.toml access --corner ss --at temp=-40 --out
build/acc3_ss_m40). The sense amplifier offset with the 2 um tail was -11 to 15 mV with a sigma of
8.4 mV over 20 samples at ss -40 C, against -13 to 15 mV and 9.3 mV before (signoff sim
signoff/loftra.toml sense --corner ss --samples 20 --at temp=-40 --out build/sense3_ss_m40). cellrw
then drove wl_en from its own source, so rw_mismatch did not see the shorter read wordline; it now
takes its phases through the phase buffers (Testbench cellrw above). rw at
ss gave errors 0, read_errors 0, overlap_ns 0, disturb_db_v 0.20783 and disturb_d_v 0.21397 (signoff
sim signoff/loftra.toml rw --corner ss --out build/rw3_ss). rw at fs, standby and pulse were not run
after these attempts.

Both attempts are kept. The row stays on the pending list at 121.92 uW.

Design failures
~~~~~~~~~~~~~~~

- The power bench read word 15 after word 14 with the same data, so its third read did not move
  dout and its read check was empty there. Its second pair of accesses now writes and reads word 14
  again and its last pair word 15, so every write flips its word and every read moves every dout
  bit, and the unit test of read order covers the power bench too. supply_power at tt went from
  133.9 uW (CI run ci-e76352d) to 135.05 uW (signoff sim signoff/loftra.toml power --corner tt with
  the new order, drawn cell extracted), read_errors 0.
- The scratch cellrw deck of attempt 3 aborted in its operating point at ss -40 C once the third
  delay cell was added. It converged with the gmin stepping that the macro benches use
  (noopiter gminfactor=2).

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

The refresh path brought these failures, each recorded here with its fix.

- The refresh timer's first designs held nodes biased by nA only by leakage at ff 85 C, where a
  0.15 um PMOS leaks about 0.7 nA, and the loop stuck. Every such node is now held by a long or stacked
  device or by a keeper.
- Long-channel delay NMOS in the timer drew about 10 nA through their gates at ff 85 C 1.32 V (about
  4.8 nA/um2). The delay now comes from a long PMOS that is on only during the pulse.
- The timer's q inverter drew 8 to 12 nA of crowbar current because its input idled below vdd. A
  keeper and a latch on the detector fixed it and made the trip regenerative.
- The timer ticked twice per period, because its detector was restored too late. The latch is now
  released at the start of the pulse.
- A NAND of tick and a delayed tick made an rfa pulse no longer than the 2 ns tick, too short for the
  row driver's supply-then-kick sequence. The refresh pulse generator became a set-reset one-shot.
- The rfa line sagged under 16 rows, the level detector fired at about 0.6 vdd and the boost landed on
  1.1 V. A 1 um delay device and a stronger rfa driver fixed it at the fast and typical corners.
- Restoring rf or rfb while still kicked drove it past the opposite rail. The release now waits until
  each kick has been taken back.
- A 5 x 5 um boost capacitor gave 0.367 V of boost and 1.69 V across a gate at ff. The capacitors are
  now 3.2 x 3.2 um.
- The strike benches first measured the timer from a 1 us ramp and took a start-up glitch for a tick,
  which gave an interval of 47 ns at tt. They now take the interval from the same timer run as the
  retention bench, with the first interval after the ramp left out.
- The whole macro at ff stopped with 'timestep too small' at a kit buffer node during a refresh when
  run at gear's variable order. The standby and retention benches first ran with the timer's solver
  options, and in the CI run of commit 91ff455 the retention bench had not finished at tt after 90
  minutes. Both benches now run at gear with the 1e13 ohm shunt alone, which also runs through the
  refresh: standby at ff gave 1.877 uA in 13.6 CPU minutes against 1.876 uA in 49 with the timer's
  options, and retention at tt held five intervals in 8.5 CPU minutes (signoff sim at each corner).
- At reltol 1e-3 with a maximum step of 1 us, the solver stepped over one replayed tick of six in the
  retention bench at tt, so that word went a second interval without refresh. The replayed tick now
  carries a time point every 0.5 ns through each tick and the 15 ns after it, the strike slices do
  the same for every phase pulse, and the retention and standby benches fail when a tick makes no
  rfa pulse.
- With the drawn cell, the operating point of rw at fs and of access at ss -40 C failed, and gmin and
  source stepping after the direct attempt did not recover (CI run of commit 50ee247). The rw, access
  and power decks now start with gmin stepping (`.option noopiter`), and both runs then passed:
  0 errors at fs and 6.28 ns at ss -40 C (CI run of commit 84fb2e7).
- The sense bench's new load for the bitlines across the cells left its wcb node floating, and its
  operating point failed at every crossing. That node is now tied to ground.
- The retention bench read word 0 after word 14, whose bit 15 is the same, so the read of word 0
  did not move dout15, the only bit it checks. Word 0 is now read after word 15, and a unit test
  fails the old order.
- With noopiter alone, the operating point of rw at fs -40 C took 198 CPU seconds and the direct
  attempt with a 1e13 ohm shunt 661 s. A gmin factor of 2 brought it to 125 s (CPU time of CI, above).
- An rfa pulse that spanned the wordline rise of its own row left rf and rfb floating at their kicked
  levels, and the wl and wlb edges and the flipping cells of the row coupled onto them. The overlap
  bench at tt gave 2.018 V on M57, with rf at 1.747 V and rfb at -0.800 V (signoff sim
  signoff/loftra.toml overlap --corner tt, commit 445a7db), against the 1.65 V rating. The pulse
  bench had driven rfa and rfp apart and never let a pulse span a wordline edge. The row driver now
  drives both lines while its wordline is selected and holds the wordline back until the kick is
  taken back (Design, above). The cuts on the way, each run with the overlap bench at the corner
  named: a force through n3 alone came after the wordline edge (1.597 V at tt, rf 1.467 V, rfb
  -0.397 V, working tree before commit 6cef25c); holding the wordline on en_d gave 1.406 V at tt
  but 1.639 V at ff, because n3 rising lifted n2 through the channel of M37 (same working tree),
  and 1.553 V at ff once the force device sat above M37 (commit 6cef25c). The extra load on n3 and
  en_d slowed the kick, so that rfp at ff left rfb at -0.09 V against -0.25 V before (pulse deck
  run by hand at a 20 ps step), and the force moved to the row select and the hold to a buffer of
  en_d. Without the hold on wl that force lost the race again (1.694 V on M31 and M32 at ff, working
  tree before commit 6d498c9). A kick cut short by the end of rfa then left the M55 gate floating
  high while en_n rose, 1.566 V at ss -40 C and 1.08 V (commit 6d498c9), which M74 closes.
- The strike slice at ff stopped with 'timestep too small' at the refresh that ends an interval,
  in the run that strikes d just after a refresh (CI run of commit 91ff455). The slice now carries
  the same 1e13 ohm shunt, and the run completes.
- A read whose wordline clock edge came while its row's kick was in place got a late, short
  wordline, because the row then held its wordline until the kick was taken back while the phase
  buffers still ended the wordline on time. At ss -40 C, for ticks 2.75 to 5.25 ns before the edge,
  the wordline rose 1.43 to 1.54 ns after the edge against 0.86 ns, lasted 0.45 to 0.64 ns against
  1.32 ns and split the bitlines by 8 to 39 mV at least against 253 mV (cellrw_rfa deck of commit
  a4aa366 without its vntol and itl4 options, nominal). In
  mismatch 28 of the 35 samples that ran misread at ss -40 C, every miss in a read whose tick came
  2.75 to 5.25 ns before the edge (`signoff sim signoff/loftra.toml cellrw_rfa --corner ss --at
  temp=-40` on commit a4aa366). The overlap bench had judged two reads without mismatch and printed
  no split. The row is now armed by wl_arm at the clock edge and wl_en raises the wordline three delay
  cells later (Refresh design, above). The first cut let the M50 gate float once the row was
  disarmed, and an rfa pulse that ended just after a read wordline pulled it to -0.33 V, 1.655 V from
  vdd at ff (overlap bench, working tree before the commit of the repair). M83 holds that gate low
  whenever no kick is in place.
- With the armed row driver, retention at sf stopped with 'timestep too small' at an address buffer
  2.4 us after the sixth refresh (.ci/run on commit 24a68d6, stopped before its end), and 4 of 80
  cellrw_rfa runs stopped the same way at a phase buffer. The hold decks and cellrw_rfa now run with
  vntol=1e-5 and itl4=50. The same retention deck then ran through (ngspice by hand; itl4=50 alone
  stopped at the same point), and retention passed at every corner in .ci/run on commit 31508d1. In
  that run three cellrw_rfa runs at ss -40 C still stopped the same way (samples 9, 14 and 26), so
  rw_mismatch_refresh stands on the pending list until its deck runs through in every sample.

Plots
-----

`make plots` runs each bench that a plot needs once, as `signoff sim signoff/loftra.toml BENCH
--corner C --out build/plots/BENCH-C`, and draws the plot from that run folder with
scripts/plots.py (matplotlib). A kept run folder is drawn again without a new run, until it is
deleted. The layout plot is made by `make layout-plot` (scripts/plot_layout.py, KLayout), which
`make plots` includes. Every PNG is committed with its generator. The runs were made with the
benches of commit fc59af6, and the PNGs were drawn by the script of the commit that adds them.

.. list-table::
   :header-rows: 1

   * - plot
     - run
     - netlist
     - shows
   * - read_ss.png
     - access_waves at ss, 1.08 V, 85 C
     - drawn cell extracted, periphery schematic
     - clk, wl15, pre_n, se, bl and blb of column 15 and dout15 in the read of word 15 that follows a
       read of word 14, with the access time of bit 15 marked
   * - strike_curve_ss.png
     - strike_curve at ss, 1.08 V, 85 C
     - 13T cell extracted, DICE schematic
     - upsetting primary charge against the ratio of secondary to primary charge, and the charge
       ratio against the same axis
   * - retention_ff.png
     - retention at ff, 1.32 V, 85 C
     - drawn cell extracted, periphery schematic
     - a1, a2, d and db of word 15 (stored 0) and word 14 (stored 1) in column 15 over the last
       interval of the hold and its refresh
   * - cell13t_layout.png
     - make layout-plot
     - drawn cell (GDS)
     - the drawn 13T cell

access_waves is the access deck up to the end of that read, with column 15 saved and a step of at
most 100 ps against the access bench's 500 ps. Its post script prints access15_ns, the time from the
clock edge that starts tick 2 to dout15 at vdd/2: 6.285 ns (4.6 CPU minutes). The access bench
times the last of the 16 bits instead.

.. image:: read_ss.png

strike_curve searches the weakest ordered pair of each cell that strike2 found at ss, d then a2 of
a stored 0 in the 13T cell and x1 then x4 of a stored 0 in the DICE, at secondary ratios of 0, 0.15,
0.3, 0.5, 0.75 and 1. The 13T pair is struck 10 ns before a refresh and right after one, as in
strike2. Each search is the coarse grid of strike2 followed by a bisection to 1 fC, in place of
strike2's 0.1 fC, so each point is the upper end of a 1 fC bracket. The run took 6.64 CPU minutes
on two simulators, with 18 pair folders, with the reference at 0.673. The ratio panel takes the lower of the two 13T strike
times at each ratio and leaves out ratio 0, where no cell flips below the 500 fC ceiling. The
charge_ratio limit of 1.3 is drawn across the panel, but it applies at a secondary of 0.15 alone.

.. list-table:: strike_curve at ss, upper end of each bracket (fC), DICE at twice the NMOS width in its PMOS
   :header-rows: 1

   * - secondary / primary
     - 13T, before a refresh
     - 13T, after a refresh
     - DICE
     - 13T over DICE
   * - 0
     - never flips
     - never flips
     - never flips
     -
   * - 0.15
     - 28
     - 26
     - 16
     - 1.63
   * - 0.3
     - 27
     - 26
     - 9
     - 2.89
   * - 0.5
     - 24
     - 25
     - 6
     - 4.00
   * - 0.75
     - 24
     - 25
     - 5
     - 4.80
   * - 1
     - 24
     - 25
     - 5
     - 4.80

The 13T cell's upsetting charge hardly changes with the secondary charge once there is any, while
the DICE pair needs less primary charge the larger the secondary. The table and the plot are from
`make doc/strike_curve_ss.png` after the DICE reference was moved to the width ratio of 2.0 (section
DICE width ratio), at commit d53b870, in 7.17 CPU minutes on two simulators. At 0.15 the run agrees
with strike2 at the same commit (25.6 and 16.0 fC, ratio 1.60, `signoff sim signoff/loftra.toml
strike2 --corner ss`) within its 1 fC resolution. The first run, with the reference at 0.673, gave
14 fC for the DICE at 0.15 and 4 to 8 fC above it.

.. image:: strike_curve_ss.png

The retention plot is from the bench as CI runs it (errors 0, interval 31.51 us, lowest M10 and M11
overdrive in the last interval 0.461 and 0.526 V, 6.52 CPU minutes). The bench saves d and db of
column 15 in words 14 and 15 for the plot. The dashed lines are where the restoring device turns
off: a2 at n9 plus the M11 threshold (0.275 V) for a stored 0, and a1 at vdd less the M10 threshold
(1.043 V) for a stored 1, both from the bench's own threshold run.

.. image:: retention_ff.png

.. image:: cell13t_layout.png
