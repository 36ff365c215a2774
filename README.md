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

RESULTS_TABLE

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

CI_TIME

## Documents

| document | holds |
|---|---|
| doc/datasheet.rst | ports, timing and the measured figures |
| doc/design_notes.rst | sizing, hand estimates, and each design failure with its cause and fix |
| doc/design_review.rst | the review findings and the runs that cover them |
| doc/device_characterisation.rst | threshold, on and off current of sg13_lv devices against length |
