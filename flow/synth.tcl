# =============================================================================
# synth.tcl  Yosys synthesis of rom_ctrl to sg13g2_stdcell
# =============================================================================
# Run from the repository root:  TMPDIR=/tmp yosys -c flow/synth.tcl
# abc hangs where TMPDIR is long or TERM is unset, so keep TMPDIR=/tmp.

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/ctrl

file mkdir $out

# -----------------------------------------------------------------------------
# Read
# -----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/rom_delay.sv rtl/rom_ctrl.sv --top rom_ctrl

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

synth -top rom_ctrl -flatten
select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_*
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------

check -assert
select -assert-none t:\$*
select -assert-count 5 t:sg13g2_dlygate4sd*
tee -o $out/rom_ctrl_stat.txt stat -liberty $liberty
write_json $out/rom_ctrl.json
write_verilog -noattr $out/rom_ctrl_syn.v
