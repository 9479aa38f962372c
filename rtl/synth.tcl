# Walspar sequencer synthesis

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(RTL_BUILD)]} {
  set build $::env(RTL_BUILD)
} else {
  set build $root/build/rtl
}
file mkdir $build

# Read the kit cells as black boxes
read_liberty -lib $liberty
read_slang $root/rtl/walspar_ctrl.sv --top walspar_ctrl

# Map to kit cells
synth -top walspar_ctrl -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_*
abc -liberty $liberty
opt_clean -purge

# Replace constants with tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
autoname
check -assert -noinit
stat -liberty $liberty

write_verilog -noattr -noexpr $build/walspar_ctrl.v
