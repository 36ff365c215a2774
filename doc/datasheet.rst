Loftra datasheet
================

Loftra is a 16-word by 16-bit refreshed memory for configuration data in high-radiation service.
It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 85 C. Each
bit is a 13T cell whose feedback loop is closed only while its word is accessed or refreshed, with a
Schmitt-trigger pull-down on the inverter driven by node d. A word is one row, so there is no column
multiplexer. The macro refreshes itself: no refresh command or clock is needed from outside. Its
timer stopped in 7 of 10 mismatch samples at tt (timer_mismatch, not met), so a die may not refresh
its words.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz clock, held low in standby
   * - rst_n
     - input
     - sequencer reset, asynchronous, active low
   * - req, we
     - input
     - access request and write select, sampled together on a rising clk edge
   * - addr[3:0]
     - input
     - word address
   * - din[15:0]
     - input
     - write data
   * - dout[15:0]
     - output
     - read data, held until the next read
   * - busy
     - output
     - high from the start edge through tick 6
   * - vdd
     - supply
     - array and periphery
   * - vddl
     - supply
     - sequencer
   * - vss
     - supply
     - ground

Operation
---------

An access takes eight ticks of clk. It starts on a rising edge at which req is high and the
sequencer is idle or in tick 7, so accesses can follow each other every 40 ns. addr, we and din must
be stable 1 ns before the start edge and held until the end of tick 5.

.. list-table::
   :header-rows: 1

   * - Tick
     - Read
     - Write
   * - 0
     - precharge on, predecode settles
     - same
   * - 1
     - precharge off, rs rises, rf pulse on the addressed word
     - precharge off
   * - 2
     - wl_arm rises (wordline clock edge), the wordline rises about 1.1 ns later and falls about 0.9 ns after that, the split held on the floating bitlines
     - wl_arm and wen rise, write drivers act, wcb low, the wordline rises about 1.1 ns later
   * - 3
     - se rises, sense amplifier resolves, dout valid
     - cell written
   * - 4
     - the wordline is already down
     - wl_arm, the wordline and wen fall
   * - 5
     - se and rs fall, precharge on
     - precharge on, rs rises, rf pulse on the written word
   * - 6
     - precharge
     - precharge, rs falls at the end
   * - 7
     - precharge
     - precharge

.. code-block:: text

   tick        7     0     1     2     3     4     5     6     7
   clk         /‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__
   req         ‾‾‾‾‾‾‾‾\_____________________________________________
   busy        ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   pre_n       ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
   wl, read    __________________/‾\_____________________________
   wl, write   __________________/‾‾‾‾‾‾‾‾‾‾‾\_______________________
   wen, write  __________________/‾‾‾‾‾‾‾‾‾‾‾\_______________________
   se, read    ________________________/‾‾‾‾‾‾‾‾‾‾‾\_________________
   dout        XXXXXXXXXXXXXXXXXXXXXXXXXXXX< valid until the next read
   rs, read    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
   rs, write   ____________________________________/‾‾‾‾‾‾‾‾‾‾‾\_____

req is sampled at the rising edge that starts tick 0, so a request held high starts an access every
eight ticks (40 ns). The read wordline is a pulse of about 1.1 ns at tt (1.6 ns at ss) from the edge
that starts tick 2, and the bitlines hold their split until se. dout of a read moves in tick 3 and
holds until the next read; it keeps its old value through writes and is unknown after power-up until
the first read.

.. list-table:: Timing at the pins
   :header-rows: 1

   * - parameter
     - value
   * - clk period
     - 5.0 ns (200 MHz)
   * - access cycle
     - 8 clk periods (40 ns)
   * - setup of req, we, addr and din before the start edge
     - 1 ns
   * - hold of addr and din after the start edge
     - to the end of tick 5
   * - read access from the edge that starts tick 2
     - at most 10 ns, see Specification rows

Read access is timed from the clk edge that starts tick 2 to the last dout crossing of vdd/2.
Standby is clk held low, req low and rst_n high, with no access under way. With the clock running
the sequencer draws about 38 uA more on vddl at ff (make standby-clock, design notes), so the clock
must be stopped in standby.

Reset and power-up
------------------

rst_n resets the sequencer to idle and may be asserted at power-up or while busy is low. The words
hold their data through a reset, and dout holds its last value, but both are undefined after
power-up until written and read. A reset during an access must be avoided: a reset in tick 2 of a
write stops the write after the write drivers have moved the cells, and the reset run at tt left 9
cells of the word between the rails, drawing about 155 uA until the next refresh or access of that
word (make reset-run, tt, drawn cell extracted). A word whose write was cut by a reset must be
rewritten. A reset in any tick of a read, or in ticks 0 and 1 or 3 to 7 of a write, left every word
whole in that run.

Refresh
-------

Nodes a1 and a2 of every cell hold their levels as charge while the cell's loop is open, so the
macro refreshes every word from its own refresh timer, in standby as well as between accesses. Each
tick of the timer makes one rfa pulse that drives rf above vdd and rfb below ground on all 16 rows at
once. The refresh needs no clock and no arbitration, and it never touches a bitline. A read refreshes
its word before the wordline rises, and a write refreshes its word after the wordline falls. At ss,
sf and fs the rfa pulse reaches only 1.09 to 1.25 V on rf, and the access pulse is not boosted at
the slow corners, so a word is held at unboosted levels after an access until the next rfa.

An rfa pulse may meet an access of its own word. The addressed row is armed at the wordline clock
edge, and its wordline rises three delay cells later (1.1 ns at tt, 1.35 ns at ss -40 C). While the
row is armed, its rf and rfb are driven to vdd and ground from the pulse and not boosted, and a boost
already in place is taken back before the wordline rises. A read that an rfa pulse meets therefore
gets the same wordline and split as any other read: with the tick swept in 0.25 ns steps across the
pulse, in the mismatch samples at ss, 1.08 V whose runs completed, the read wordline rose at most 2.26 ns (-40 C) and 2.53 ns (85 C)
after the clock edge, stayed above vdd/2 for at least 1.19 and 1.35 ns, and split the bitlines by at
least 164 and 209 mV, with no read error (cellrw_rfa with ticks 1.75 to 9.0 ns ahead, on the
working tree of commit bb613de before M83 was added; drawn cell extracted, periphery schematic).
Some of these runs stop with 'timestep too small' at ss -40 C, so the mismatch row stays open. If the pulse
outlasts the wordline, the row is boosted once the wordline has fallen. The largest voltage between
the gate and any terminal of the row driver's devices and of M5 and M8 is at most 1.568 V (ff) in
lone pulses (pulse bench) and at most 1.554 V (ff) with rfa pulses spanning the wordline edges of
reads and writes (overlap bench), against the 1.65 V rating of sg13_lv gates, at every corner (bench runs of .ci/run on commit 24a68d6, stopped before its end; drawn cell
extracted, periphery schematic).

While an rfa pulse lasts, the loop of every cell is closed and the cell is a plain latch, so a
single strike on d or db in that window can flip it. The window is the rfa pulse plus the slowest
recovery that strike1 found, and its share of the interval is the chance that a strike at a random
moment falls inside it.

.. list-table:: Refresh interval and window (model bench and strike1, CI run ci-f5101be; drawn cell extracted, periphery schematic)
   :header-rows: 1

   * - corner
     - interval (us)
     - rfa width (ns)
     - slowest recovery (ns)
     - window share of the interval
     - single-node upsets in 70 strikes
   * - tt, 1.20 V, 25 C
     - 51.6
     - 4.32
     - 3.35
     - 1.5e-4
     - 2
   * - ss, 1.08 V, 85 C
     - 33.3
     - 6.29
     - 5.40
     - 3.5e-4
     - 5
   * - ff, 1.32 V, 85 C
     - 31.5
     - 4.25
     - 3.56
     - 2.5e-4
     - 2
   * - sf, 1.08 V, -40 C
     - 64.4
     - 4.08
     - 4.86
     - 1.4e-4
     - 5
   * - fs, 1.08 V, -40 C
     - 38.2
     - 3.81
     - 4.02
     - 2.1e-4
     - 5

The interval is that of the timer run of strike1, second to fourth tick. Over both temperature ends
the timer bench gives a first tick 8.1 to 19.1 us after a supply ramp (timer_start), and the timer
draws 9.6 nA at ff 85 C (model bench). One refresh of all words takes 6.7 pC from vdd at ff 85 C, 0.21
uA of standby current at its interval (model bench). In ten fixed-seed mismatch samples at tt, seven
timers gave no fourth tick within 300 us (timer_mismatch, not met).

Specification rows
------------------

Every row of the specification and of the project, from CI run ci-f5101be on a clean clone of commit
f5101be. The 13T cell is drawn and extracted with its wiring capacitance in every macro bench, and
the periphery is simulated from its schematics with estimated wire loads; signoff labels such a run
schematic. The flow and logic rows are labelled configured. Rows that are not met stand on the
pending list of the project with their reason.

.. include:: spec_rows.rst

.. list-table:: Not met in CI run ci-f5101be
   :header-rows: 1

   * - row
     - measured
     - limit
   * - standby_leakage
     - 2.083 uA at ff, 85 C
     - 1 uA
   * - supply_power
     - 121.37 uW at tt
     - 100 uW
   * - single_node_60fc
     - 2 to 5 upsets in 70 strikes a corner, all inside the rfa pulse
     - none
   * - timer_mismatch
     - 7 of 10 samples at tt without a fourth tick within 300 us
     - second to fourth tick within 200 us in every sample

Real-number model
-----------------

model/loftra_model.sv models the macro in SystemVerilog with real numbers, for logic simulation of
a system that contains it. Its ports are those of the macro, and it reads its figures at the corner
from a file that the model bench writes. Read access is the tick, the delay from the clock edge to
se and the sense delay at the bitline split that the cell's charge gives on the bitline
capacitance. Standby is the idle current of the columns and the periphery plus the charge of one
rfa pulse once an interval and the timer current. A word that is not refreshed within the retention
time becomes unknown, and a strike flips a bit at the critical charge on a pair of nodes, or on one
node inside an rfa pulse.

.. list-table:: Model bench, CI run ci-f5101be (block runs of the drawn cell extracted and the periphery schematic)
   :header-rows: 1

   * - corner
     - model access (ns)
     - transistor access (ns)
     - error (%)
     - split at se (mV)
     - model standby (uA)
     - retention after a refresh (us)
     - qcrit, d then a2 with 0.15 on a2 (fC)
   * - tt
     - 5.803
     - 5.833
     - 0.51
     - 533
     - 0.590
     - 907
     - 30
   * - ss
     - 6.263
     - 6.317
     - 0.85
     - 408
     - 0.597
     - 1273
     - 26
   * - ff
     - 5.581
     - 5.602
     - 0.38
     - 677
     - 2.306
     - 383
     - 39
   * - sf
     - 6.001
     - 6.034
     - 0.55
     - 355
     - 0.352
     - 673
     - 28
   * - fs
     - 6.011
     - 6.059
     - 0.79
     - 450
     - 0.491
     - 1082
     - 26

The model's standby at ff is 11 % above the standby bench's 2.083 uA. The logic testbench runs the
sequencer inside the model with back-to-back and held requests, requests and resets in every tick
and the refresh running, with failures 0 and unknown_outputs 0 (logic, CI run ci-f5101be).

Soft errors
-----------

A single strike of 60 fC on any node does not upset a holding cell outside the rfa window above.
The specification's figure is the primary charge that upsets the weakest ordered pair of nodes with
a secondary charge of 0.15 of the primary, against that of a DICE cell of equal total gate width.

.. list-table:: Charge ratio, strike2 at ss, 1.08 V, 85 C, CI run ci-f5101be (13T cell extracted, DICE schematics)
   :header-rows: 1

   * - DICE reference
     - DICE charge (fC)
     - 13T charge (fC)
     - ratio
   * - equal total gate width, 5.56 um (the specification's)
     - 16.0
     - 25.6
     - 1.60
   * - with the 13T cell's 7.84 um2 MIM capacitor on each node
     - 61.9
     - 25.6
     - 0.41
   * - widened to the 13T cell's gate area of 4.61 um2
     - 84.8
     - 25.6
     - 0.30

The ratio of 1.60 is the extracted cell's, and on the schematic with estimated wire loads, where the
specification judges the ratio, the 1.6 stretch is not met, because the 13T cell's weakest pair
upset there at 22.2 fC in the last complete schematic run (design notes, Strike benches), under the
25.6 fC that 1.6 times the 16.0 fC reference asks.

The weakest pairs are d then a2 of a stored 0 in the 13T cell, struck right after a refresh, and x1
then x4 of a stored 0 in the DICE cell. The DICE reference has every length at 0.13 um and its PMOS
at twice the width of its NMOS (0.69 and 0.35 um), the strongest ratio of a sweep at equal total
width (make dice-sweep). The margin of the 13T cell comes from its added capacitance and gate area,
as the two lower rows show. The 13T pairs are struck 10 ns before an rfa pulse and right after one.

.. include:: strike_pairs.rst

.. image:: strike_curve_ss.png

Layout
------

The drawn cell is 5.5 um along the wordline and 8.83 um along the bitline (48.6 um2), with a 7.84 um2
MIM capacitor on d. d and a2, the weak pair, sit at opposite corners, and their drains are 5.98 um
apart (make layout-report). The cell and its mirrored 2 by 2 tile pass the kit's DRC and LVS, and the
extracted cell gives a read current of at least 2 uA at every corner and temperature end
(signoff/cell13t.toml, SIGNOFF PASS in CI run ci-f5101be).

.. image:: cell13t_layout.png

Waveforms
---------

.. image:: read_ss.png

A read of word 15 at ss, 1.08 V, 85 C (access_waves, drawn cell extracted).

.. image:: retention_ff.png

a1, a2, d and db of two held words over the last interval of the retention bench at ff, 1.32 V, 85 C.
