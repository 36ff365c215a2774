Decoder, pulse generator and sequencer
======================================

Row decoder
-----------

The decoder (spice/decoder.sp) contains two predecoders and 16 row drivers.
The low predecoder turns a1 and a0 into pl0 to pl3, the high one turns a3 and a2 into ph0 to ph3, and row r = 4h + l is driven from pl(l) and ph(h).
Each predecoder has input inverters for the complements and four NAND2 gates with output inverters, so exactly one p line is high for each input code.
The ten lines that run along the row drivers (pl0 to pl3, ph0 to ph3, wl_en and rfp) carry the decoder_wire load of the wire-load file, which must be included with the decoder.
The wordline wires themselves belong to the array rows and are not in the decoder.

A row driver gates wl_en with pl and ph in a NAND3 and drives wl from one inverter (PMOS 5 um, NMOS 2.5 um).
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
---------------

The pulse generator makes one rfp pulse for each rising edge of rs.
rs passes through three inverters with 1 um channels, whose delay sets the pulse width, and two short inverters that square the slow delayed edge.
A NAND2 of rs and the delayed complement, followed by an output inverter (PMOS 3 um, NMOS 1.5 um), drives rfp into the 16 row drivers.
The falling edge of rs ends any pulse at once, so no pulse is made on it.
One instance serves the macro.

Sequencer
---------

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
-------------

The sequencer runs on vddl and its outputs leave through kit buffers on vdd (spice/phase_buffers.sp).
Both supplies have the same voltage at every corner, so no level shifter is needed.

.. list-table:: Phase buffers
   :header-rows: 1

   * - line
     - cell
     - load
   * - pre_n
     - sg13g2_buf_8
     - 16 precharge and equalise blocks
   * - wen
     - sg13g2_buf_8
     - 16 write drivers
   * - se
     - sg13g2_buf_8
     - 16 sense amplifiers
   * - wl_en
     - sg13g2_buf_4
     - 16 row drivers
   * - rs
     - sg13g2_buf_2
     - the pulse generator

Results
-------

All figures are from the schematic, in scratch ngspice testbenches that are not part of the project.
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
------------

The operating point of the first pulse testbench failed at sf and fs (-40 C) with "timestep too small".
Nodes a1 and a2 of a holding cell touch only drains of off devices and the gates of M10 and M11, so they float in DC and the solver cannot place them at cold.
The testbenches now set d, db, a1, a2 and x of every cell with .ic to the stored value, and every corner converges.
Any macro bench that holds cells needs the same initial conditions.

Icarus does not support the SystemVerilog inside operator, so the output decode uses plain comparisons.

The Yosys write_spice backend lists cell pins in Liberty order and omits the supply pins, which does not match the kit's SPICE subcircuits.
The SPICE netlist is therefore written from the JSON netlist with the kit's own pin order.
