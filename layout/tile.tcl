# two by two tile of the bit cell, mirrored in both directions as in the array
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

drc off
snap internal
addpath $out
load cell13t
select top cell
lassign [box values] x0 y0 width height
set ports {bl blb wl wlb rf rfb wcb vdd vss}
foreach name $ports {
    findlabel $name
    lassign [box values] lx ly
    set at($name) [list $lx $ly]
}

cellname create cell13t_tile
load cell13t_tile

# lower left as drawn, the others mirrored about the shared edges
box values 0 0 0 0
getcell cell13t child 0 0 parent 0 0
getcell cell13t h child 0 0 parent [expr {2 * $width}]um 0
getcell cell13t v child 0 0 parent 0 [expr {2 * $height}]um
getcell cell13t 180 child 0 0 parent [expr {2 * $width}]um [expr {2 * $height}]um

# ports: columns by their bitlines, rows by their wordlines. Each column has its own vdd and vss
# lines, which only the periphery joins, so both pieces carry the supply's label.
set index 1
foreach {name column row} {bl 0 0 blb 0 0 bl 1 0 blb 1 0 wcb 0 0 wcb 1 0 \
        wl 0 0 wlb 0 0 rf 0 0 rfb 0 0 wl 0 1 wlb 0 1 rf 0 1 rfb 0 1 vdd 0 0 vss 0 0 vdd 1 0 vss 1 0} {
    lassign $at($name) lx ly
    if {$column} {set lx [expr {2 * $width - $lx}]}
    if {$row} {set ly [expr {2 * $height - $ly}]}
    set suffix [expr {$name in {vdd vss} ? "" : ($name in {bl blb wcb} ? $column : $row)}]
    set layer [expr {$name in {wl wlb rf rfb} ? "m1" : "m2"}]
    box values [expr {$lx - 0.08}]um [expr {$ly - 0.08}]um [expr {$lx + 0.08}]um [expr {$ly + 0.08}]um
    paint $layer
    box values ${lx}um ${ly}um ${lx}um ${ly}um
    label $name$suffix c $layer
    if {$name in {vdd vss} && $column} {continue}
    select area label
    port make $index
    incr index
}
select clear

gds write $out/cell13t_tile.gds
quit -noprompt
