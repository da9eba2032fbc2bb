two-level netlist with bipolars at known node voltages
.include headroom_cells.spice
Vdd vdd 0 3.6
Xtop vdd 0 out block
.control
op
.endc
.end
