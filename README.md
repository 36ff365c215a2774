# Loftra

Loftra is a 16-word by 16-bit static memory macro for configuration data in high-radiation
service, built from sg13_lv devices of IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Each bit
is a 13T soft-error-hardened cell with Schmitt-trigger feedback in the pull-down path of node d
and a feedback loop that is open while the cell holds data. Its refresh devices M5 and M8 are
driven by complementary rf and rfb pulses on the accessed word only. A clocked sequencer makes the
precharge, wordline and sense-enable phases from a 200 MHz clock, eight ticks per 25 MHz access.

```
clk, rst_n, req, we --> [ sequencer ] -- pre_n, wen, rs, wl_en, se --> [ phase buffers ]
                                                 | rs
                              [ pulse generator ] -- rfp --+
addr[3:0] --> [ 2 predecoders ] --> [ 16 row drivers ] -- wl, wlb, rf, rfb --> [ 16 x 16 cell13t ]
                                                                                | bl, blb, wcb
din[15:0] --> [ per column: precharge, write driver, sense amplifier with SR latch ] --> dout[15:0]
```

## Results

Every figure below is from the schematic with estimated wire loads; no block is drawn yet. All come
from one run, `.ci/run` on a clean clone of commit b2f737e (`signoff run signoff/loftra.toml`, run
ci-b2f737e below), at the corners that each row names.

| row | limit | measured | where | status |
|---|---|---|---|---|
| rw_typical: read and write errors, critical row and column | 0 | 0 | tt | met |
| rw_corners | 0 | 0 at each corner | tt, ss, ff, sf, fs | met |
| rw_mismatch: cellrw errors, 40 fixed-seed samples | 0 | 0 in all 80 runs | ss, -40 and 85 C | met |
| read_access: wordline clock edge to valid dout | at most 10 ns | 6.25 ns, 6.27 ns | ss, -40 C, 85 C | met |
| standby_leakage | at most 1 uA | 1.53 uA (array 0.75, periphery 0.47, sequencer on vddl 0.31) | ff | missed, pending |
| standby_leakage_stretch | at most 0.5 uA | 1.53 uA | ff | missed (stretch) |
| single_node_60fc: upsets in 37 strike runs | 0 | 0 at each corner | tt, ss, ff, sf, fs | met |
| charge_ratio: 13T over equal-width DICE | at least 1.3 | 1.00 (14.65 fC over 14.65 fC) | ss | missed, pending |
| charge_ratio_stretch | at least 1.6 | 1.00 | ss | missed (stretch) |
| supply_power: vdd, alternating reads and writes | at most 100 uW | 91.3 uW, 8 wordline pulses in 8 accesses | tt | met |
| model_access | at most 15 % | not built | | pending |
| logic_bench, logic_reset, flow rows | as locked | not built | | pending |

Other figures of the same run: the read-disturb rise of db on a stored 1 is 0.18 to 0.36 V and
of d on a stored 0 0.21 to 0.30 V (ff the largest), with precharge and write driver never on
together at any corner (rw). The worst recovery of d and db after a 60 fC strike is 2.8 ns at tt
and 41.8 ns at fs (strike1). The most sensitive pair is d then a2 on a stored 0 for the 13T and x1
then x4 for the DICE (strike2). The DC hold check (benches/hold.sp) is not run by `signoff run`,
because no row names it; its figures are in the design notes.

## Use

Set up and run the main job, the read and write of the critical row and column at the typical
corner, then the tests:

```
make build && signoff sim signoff/loftra.toml rw --corner tt
make test
```

`make bench BENCH=NAME CORNER=NAME` runs one bench at one corner, `make signoff` the whole
sign-off, and `make characterise` the device table in doc/device_characterisation.rst.

The project needs these tools on the path: ngspice, xschem, yosys (with read_slang built in), make,
python3 with numpy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failed item is on the list in signoff/pending.

The last full CI run (`.ci/run` on a clean clone of commit b2f737e, with an empty HOME) took 41
minutes of wall time and 258 CPU minutes on 8 cores, and ended with SIGNOFF OPEN.

## Documents

| document | holds |
|---|---|
| doc/datasheet.rst | ports, timing and the measured figures |
| doc/design_notes.rst | sizing, hand estimates, and each design failure with its cause and fix |
| doc/design_review.rst | the review findings and the runs that cover them |
| doc/device_characterisation.rst | threshold, on and off current of sg13_lv devices against length |
