#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rtl
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"
rm -f "$out"/sequencer.v "$out"/sequencer.json "$out"/sequencer.spice

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# dfrbp_2 is on the flow's dont-use list
yosys -q -l "$out/sequencer.log" -p "
read_liberty -lib $liberty
read_slang $root/rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/sequencer.v
write_json $out/sequencer.json
"

python3 "$root/scripts/logic_spice.py" "$out/sequencer.json" "$cells/spice/sg13g2_stdcell.spice" \
    "$out/sequencer.spice" --top sequencer --power vddl --ground vss

# port order of the macro, and flops in kit pin order (Q CLK D RESET_B VDD VSS)
grep -q "^\.subckt sequencer clk rst_n req we pre_n wen rs wl_en se busy vddl vss$" "$out/sequencer.spice"
grep -Eq "^xcell[0-9]+ busy clk [a-z0-9_]+ rst_n vddl vss sg13g2_dfrbpq?_1$" "$out/sequencer.spice"
echo "synth: wrote $out/sequencer.v and $out/sequencer.spice"
