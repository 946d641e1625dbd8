# ---------------------------------------------------------------------------
# extract.tcl  Magic RC extraction of one kit cell
# ---------------------------------------------------------------------------

# Read the cell
gds read ${gds}
load ${cell}
select top cell

# Devices, capacitance and coupling
extract path ${workdir}
extract all

# Capacitance-only netlist, the reference of the per-net check
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist off
ext2spice -o ${reference}

# Resistance networks
ext2sim labels on
ext2sim
${resistance}

# Netlist with every capacitor kept
ext2spice extresist ${extresist}
ext2spice -o ${output}
quit -noprompt
