Loftra datasheet
================

Loftra is a 16-word by 16-bit refreshed memory for configuration data in high-radiation service.
It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 85 C. Each
bit is a 13T cell whose feedback loop is closed only while its word is accessed or refreshed, with a
Schmitt-trigger pull-down on the inverter driven by node d. A word is one row, so there is no column
multiplexer. The macro refreshes itself: no refresh command or clock is needed from outside.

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
     - wl_en rises (wordline clock edge) and falls about 1.1 ns later, the split held on the floating bitlines
     - wl_en and wen rise, write drivers act, wcb low
   * - 3
     - se rises, sense amplifier resolves, dout valid
     - cell written
   * - 4
     - the wordline is already down
     - wl_en and wen fall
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

Read access is timed from the clk edge that starts tick 2 to the last dout crossing of vdd/2. rst_n
may be asserted only while busy is low or at power-up, and a word whose write was cut by a reset
must be rewritten. Standby is clk held low, req low and rst_n high, with no access under way.

Refresh
-------

Nodes a1 and a2 of every cell hold their levels as charge while the cell's loop is open, so the
macro refreshes every word from its own refresh timer, in standby as well as between accesses. Each
tick of the timer makes one rfa pulse that drives rf above vdd and rfb below ground on all 16 rows at
once, about 0.29 V beyond the rails at 1.32 V. The refresh needs no clock and no arbitration, and it
never touches a bitline. A read refreshes its word before the wordline rises, and a write refreshes
its word after the wordline falls, so every word starts its hold from boosted levels. At power-up
the contents are undefined until written.

.. list-table:: Refresh (timer, standby and pulse benches, CI run ci-820fcf6; drawn cell extracted, periphery schematic)
   :header-rows: 1

   * - Figure
     - Measured
   * - refresh interval
     - 31.4 us (fs 85 C) to 81.1 us (ff -40 C)
   * - first refresh after power-up
     - 8.1 to 19.1 us
   * - timer current
     - 9.5 nA at ff 85 C
   * - energy of one refresh of all words
     - 7.8 pJ at ff 85 C (signoff sim pulse --corner ff at commit 92324f0, a commit of work that landed later, whole, as commit 132d29f; schematic, before the cell was drawn)
   * - refresh share of standby current
     - 0.23 uA at ff 85 C

Measured figures
----------------

.. list-table:: Figures from CI run ci-820fcf6; drawn cell extracted, periphery schematic with estimated wire loads
   :header-rows: 1

   * - Figure
     - Condition
     - Limit
     - Measured
   * - read access
     - ss, 1.08 V, -40 C and 85 C
     - 10 ns
     - 6.30 ns, 6.30 ns
   * - supply power, vdd only
     - tt, alternating reads and writes every 40 ns
     - 100 uW
     - 121.37 uW (not met)
   * - standby current, vdd and vddl, refresh running
     - ff, 1.32 V, 85 C, every cell holding 1
     - 1 uA
     - 2.083 uA (not met)
   * - retention, clock stopped for five intervals
     - every corner
     - no error
     - no error; lowest restoring overdrive 0.23 V (fs)
   * - single-node strike of 60 fC
     - every node, both values, every corner
     - no upset
     - 2 to 5 upsets in 70 runs a corner, all inside a refresh pulse (not met); recovery within 5.40 ns
   * - two-node charge ratio against DICE
     - ss, 85 C, secondary 0.15 of primary
     - 1.3
     - 1.92 (25.6 fC against 13.3 fC)
   * - write and read
     - every corner, and 40 mismatch samples at ss, -40 C and 85 C
     - no error
     - no error

The 13T cell carries a 12 fF MIM capacitor on d. Its gate width and area are 5.55 um and 4.61 um2,
and the DICE reference has 5.56 um and 0.72 um2 (schematics). Against a DICE cell with the 13T
cell's MIM capacitor on each node the ratio is 0.50 (51.6 fC), and against a DICE cell widened to
the same gate area it is 0.36 (71.2 fC), both on the weakest DICE pair (strike2 at ss, 85 C, CI run ci-820fcf6; 13T cell extracted, DICE
schematic). The drawn cell is 5.5 um along the
wordline and 8.83 um along the bitline (48.6 um2).
d and a2, the weak pair, sit at opposite corners, and their drains are 5.98 um apart in the drawn
layout, which is the spacing that a DICE cell would need on its x1 to x4 pair for the same shared
charge (make layout-report).
