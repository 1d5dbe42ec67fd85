yosys read_verilog -sv rtl/arundo_ctrl.sv
yosys synth -flatten -top arundo_ctrl

# lpflow and probe cells are not for plain logic
yosys abc -liberty $::env(LIBERTY) -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*
yosys opt_clean -purge
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr build/logic/arundo_ctrl.v
