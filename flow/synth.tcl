yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/gates/rutile_sar.v
if {[info exists ::env(NETLIST)]} { set netlist $::env(NETLIST) }

# CELLS KEPT OUT
# Probe and low-power cells carry pins that the kit-cell SPICE run cannot tie.
set dont_use {}
foreach pattern {*probe* *lpflow*} {
  lappend dont_use -dont_use $pattern
}

# READ
read_slang rtl/rutile_sar.sv --top rutile_sar
hierarchy -check -top rutile_sar

# GENERIC SYNTHESIS
synth -top rutile_sar -flatten
opt_clean -purge

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format _
opt_clean -purge

# REPORT AND WRITE
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
