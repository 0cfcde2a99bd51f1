# Yosys synthesis of ocarina_ctrl to sky130_fd_sc_hd, run from the repository root

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir $root/build/ctrl

if {![file exists $liberty]} {
    error "Liberty file not found: $liberty"
}
file mkdir $out_dir

# Read
read_liberty -lib $liberty
read_slang $root/rtl/ocarina_ctrl.sv
hierarchy -check -top ocarina_ctrl

# Synthesise
synth -flatten -top ocarina_ctrl

# Map to the kit
# The lpflow cells carry extra supply pins and the _0 cells are too weak for these loads,
# so both are kept out of the mapping.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *_0}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Check
check -assert
select -assert-none {ocarina_ctrl/t:$*}
select -assert-count 2 ocarina_ctrl/t:sky130_fd_sc_hd__clkdlybuf4s50_1
select -assert-count 1 ocarina_ctrl/wordline_gate ocarina_ctrl/t:sky130_fd_sc_hd__and4_2 %i
tee -o $out_dir/ocarina_ctrl.stat stat -liberty $liberty

# Write
write_verilog -noattr -noexpr -nohex -nodec $out_dir/ocarina_ctrl.v
