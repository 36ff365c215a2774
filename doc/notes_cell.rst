Bit cell and DICE reference
===========================

Cell
----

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
--------------

The reference (xschem/dice12t) is the 12T DICE of Calin, Nicolaidis and Velazco ("Upset hardened memory
design for submicron CMOS technology", IEEE Transactions on Nuclear Science, 1996). Node x1 is pulled up
by a PMOS gated by x2 and pulled down by an NMOS gated by x4, and the other three nodes follow in ring
order. Access devices connect x1 and x3 to bl and x2 and x4 to blb. All lengths are 0.13 um. The total
gate width equals that of the 13T cell (5.85 um), with NMOS storage and access widths equal and PMOS
widths two thirds of them, which gives 0.55 um and 0.36 um (5.84 um on the 5 nm grid).

The 13T cell has 5.14 um2 of gate area and the DICE cell 0.76 um2.

Hand estimate of the upsetting charge
-------------------------------------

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
--------------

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
----------------------------------------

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
-------------------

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
-------------------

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
