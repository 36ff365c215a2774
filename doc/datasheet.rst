Loftra datasheet
================

Loftra is a 16-word by 16-bit static memory for configuration data in high-radiation service. It
is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 85 C. Each bit
is a 13T cell whose feedback loop is closed only while its word is accessed, with a Schmitt-trigger
pull-down on the inverter driven by node d. A word is one row, so there is no column multiplexer.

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
     - wl_en rises (wordline clock edge)
     - wl_en and wen rise, write drivers act, wcb low
   * - 3
     - se rises, sense amplifier resolves, dout valid
     - cell written
   * - 4
     - wl_en falls
     - wl_en and wen fall
   * - 5
     - se and rs fall, precharge on
     - precharge on
   * - 6, 7
     - precharge
     - precharge

Read access is timed from the clk edge that starts tick 2 to the last dout crossing of vdd/2. rst_n
may be asserted only while busy is low or at power-up, and a word whose write was cut by a reset
must be rewritten. Standby is clk held low, req low and rst_n high, with no access under way.

A word is refreshed only by its own accesses. Between accesses a1 and a2 of every cell are dynamic
nodes, held only by their capacitance.

Measured figures
----------------

.. list-table:: Figures from CI run ci-b2f737e, schematic with estimated wire loads
   :header-rows: 1

   * - Figure
     - Condition
     - Limit
     - Measured
   * - read access
     - ss, 1.08 V, -40 C and 85 C
     - 10 ns
     - 6.25 ns, 6.27 ns
   * - supply power, vdd only
     - tt, alternating reads and writes every 40 ns
     - 100 uW
     - 91.3 uW
   * - standby leakage, vdd and vddl
     - ff, 1.32 V, 85 C, every cell holding 1
     - 1 uA
     - 1.53 uA (not met)
   * - single-node strike of 60 fC
     - every node, both values, every corner
     - no upset
     - no upset in 37 runs a corner
   * - two-node charge ratio against DICE
     - ss, 85 C, secondary 0.15 of primary
     - 1.3
     - 1.00 (not met)
   * - write and read
     - every corner, and 40 mismatch samples at ss, -40 C and 85 C
     - no error
     - no error

The 13T cell has 5.85 um of total gate width and 5.14 um2 of gate area; the DICE reference has 5.84 um
and 0.76 um2 (netlists of the schematics). The cell is
not drawn yet, so it has no area and no extracted figures.
