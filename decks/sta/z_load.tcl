# ---------------------------------------------------------------------------
# z_load.tcl  OpenSTA's delay calculation of the arcs to Z
# ---------------------------------------------------------------------------

read_liberty ${liberty}
read_verilog ${verilog}
link_design z_load

# Loads and transitions in pF and ns, whatever the Liberty's units
set_cmd_units -capacitance pF -time ns
set_load ${load} [get_ports z]
set_input_transition ${transition} [get_ports {a te_b}]

foreach pin {${from_pins}} {
    report_dcalc -digits ${digits} -from [get_pins u/$$pin] -to [get_pins u/Z]
}
