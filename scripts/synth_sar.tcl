# SAR synthesis to kit cells
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/sar
if {[info exists ::env(SAR_BUILD)] && $::env(SAR_BUILD) ne ""} {
    set build [file normalize $::env(SAR_BUILD)]
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $build

# Read the cell library and the RTL
read_liberty -lib $liberty
read_slang --threads 1 --top faglo_sar --blackboxed-module faglo_clock_gate $root/rtl/faglo_sar.sv
hierarchy -check -top faglo_sar

# Put the kit's clock gate in place of its model
# The model is kept out of the generic logic, because a latch and an AND gate from the
# library could glitch where the kit cell cannot.
techmap -map $root/flow/faglo_sar/clock_gate_map.v
hierarchy -check -top faglo_sar

# Synthesise generic logic
synth -top faglo_sar -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Drive constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Check and write out
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr $build/faglo_sar_cells.v
write_json $build/faglo_sar_cells.json
