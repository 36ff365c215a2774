* estimated wire loads of the loftra macro
*
* rule: capacitance = planned length x 0.24 fF/um, one value for metal1 and
* metal2 lines at minimum width and pitch. It is the area and fringe
* capacitance to substrate of the kit's Magic extraction table (metal1
* 35.0 aF/um2 and 39.6 aF/um a side, metal2 18.2 aF/um2 and 34.8 aF/um a
* side) plus both sidewall neighbours taken to ground as oxide plates
* (metal2 0.49 um thick at 0.21 um spacing gives 80 aF/um a side).
* The drawn cell (layout/cell13t.tcl) is 5.5 um along the wordline and
* 8.83 um along the bitline. Its extraction carries the lines across a real
* cell, so these loads cover the periphery part of each line and the cells
* that a bench models as load devices.

.param cwire_per_um = 0.24f

* bitlines and wcb: 20 um into the periphery
.subckt bitline_wire bl blb vss
cbl bl vss {20 * cwire_per_um}
cblb blb vss {20 * cwire_per_um}
.ends

.subckt wcb_wire wcb vss
cwcb wcb vss {20 * cwire_per_um}
.ends

* bitlines and wcb across cells modelled as load devices
.subckt bitline_cells bl blb wcb vss cells=14
cbl bl vss {cells * 8.83 * cwire_per_um}
cblb blb vss {cells * 8.83 * cwire_per_um}
cwcb wcb vss {cells * 8.83 * cwire_per_um}
.ends

* one row: 10 um from the row driver
.subckt wordline_wire wl wlb rf rfb vss
cwl wl vss {10 * cwire_per_um}
cwlb wlb vss {10 * cwire_per_um}
crf rf vss {10 * cwire_per_um}
crfb rfb vss {10 * cwire_per_um}
.ends

* one row across cells modelled as load devices; wl also climbs 8.8 um in each cell to the
* gate of M1
.subckt wordline_cells wl wlb rf rfb vss cells=15
cwl wl vss {cells * 14.3 * cwire_per_um}
cwlb wlb vss {cells * 5.5 * cwire_per_um}
crf rf vss {cells * 5.5 * cwire_per_um}
crfb rfb vss {cells * 5.5 * cwire_per_um}
.ends

* phase lines along the 16 columns, 88 um plus 50 um from the sequencer
.subckt phase_wire pre_n wen se vss
cpre pre_n vss {138 * cwire_per_um}
cwen wen vss {138 * cwire_per_um}
cse se vss {138 * cwire_per_um}
.ends

* decoder lines along the 16 row drivers, 141 um plus 20 um
.subckt decoder_wire line vss
cline line vss {161 * cwire_per_um}
.ends

* inner nodes of the DICE reference, which is not drawn, 3 um of metal1 each
.subckt cell_node_wire node vss
cnode node vss {3 * cwire_per_um}
.ends
