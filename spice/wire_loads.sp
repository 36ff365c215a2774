* estimated wire loads of the loftra macro
*
* rule: capacitance = planned length x 0.24 fF/um, one value for metal1 and
* metal2 lines at minimum width and pitch. It is the area and fringe
* capacitance to substrate of the kit's Magic extraction table (metal1
* 35.0 aF/um2 and 39.6 aF/um a side, metal2 18.2 aF/um2 and 34.8 aF/um a
* side) plus both sidewall neighbours taken to ground as oxide plates
* (metal2 0.49 um thick at 0.21 um spacing gives 80 aF/um a side).
* Planned cell pitch: 5 um along the wordline, 4 um along the bitline.
* The later drawn cell replaces these estimates with its extraction.

.param cwire_per_um = 0.24f

* bitlines and wcb: 16 cells x 4 um plus 20 um into the periphery
.subckt bitline_wire bl blb vss
cbl bl vss {84 * cwire_per_um}
cblb blb vss {84 * cwire_per_um}
.ends

.subckt wcb_wire wcb vss
cwcb wcb vss {84 * cwire_per_um}
.ends

* one row: 16 cells x 5 um plus 10 um from the row driver
.subckt wordline_wire wl wlb rf rfb vss
cwl wl vss {90 * cwire_per_um}
cwlb wlb vss {90 * cwire_per_um}
crf rf vss {90 * cwire_per_um}
crfb rfb vss {90 * cwire_per_um}
.ends

* phase lines along the 16 columns, 80 um plus 50 um from the sequencer
.subckt phase_wire pre_n wen se vss
cpre pre_n vss {130 * cwire_per_um}
cwen wen vss {130 * cwire_per_um}
cse se vss {130 * cwire_per_um}
.ends

* decoder lines along the 16 row drivers, 64 um plus 20 um
.subckt decoder_wire line vss
cline line vss {84 * cwire_per_um}
.ends

* inner nodes of a cell, 3 um of metal1 each
.subckt cell_node_wire node vss
cnode node vss {3 * cwire_per_um}
.ends
