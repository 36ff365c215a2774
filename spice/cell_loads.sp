* sizes copy M1, M2 and M5 to M9 of cell13t and must be changed with it

* 14 unselected cells of one column
* The access devices are off and their inner node is held at vss, the value
* that leaks each bitline most, so both bitlines see the worst leakage.
.subckt bitline_load bl blb wcb vdd vss
XM1 bl vss vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=14
XM2 blb vss vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=14
XM9 vss wcb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=14
.ends bitline_load

* the other cells of one row, 15 unless a bench draws more of them
* Drain and source sit at the rail that gives each gate its full channel
* capacitance while the line is active.
.subckt wordline_load wl wlb rf rfb vdd vss cells=15
XM1 vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m={cells}
XM2 vss wl vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m={cells}
XM7 vss wl vss vss sg13_lv_nmos w=0.3u l=1.0u ng=1 m={cells}
XM6 vdd wlb vdd vdd sg13_lv_pmos w=0.3u l=1.0u ng=1 m={cells}
XM8 vss rf vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m={cells}
XM5 vdd rfb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m={cells}
.ends wordline_load
