* ---------------------------------------------------------------------------
* leakage.sp  Static supply current of every input vector
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

* Supplies; VPWR and VPB draw through one source so that its current is the cell's
Vsupply SUPPLY 0 ${vdd}
Vvpwr   SUPPLY VPWR 0
Vvpb    SUPPLY VPB  0
Vvgnd   VGND 0 0
Vvnb    VNB  0 0

* Inputs
${input_sources}

Xcell ${ports} ${cell}

.control
set num_threads=1
${vectors}
.endc
.end
