yosys read_verilog -sv rtl/arundo_ctrl.sv
yosys synth -flatten -top arundo_ctrl

# lpflow and probe cells are not for plain logic
yosys abc -liberty $::env(LIBERTY) -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*

# the interlock is mapped on its own, then flattened with its loop intact
yosys setattr -mod -unset keep_hierarchy arundo_ctrl_interlock
yosys flatten
yosys opt_clean -purge

# every decode cell drives driver inputs of about 0.14 to 0.17 pF, which x1 cells
# charge in several ns at ss, 1.62 V, 85 C
yosys chtype -map sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor2b_4
yosys chtype -map sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_4
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr build/logic/arundo_ctrl.v
