* ---------------------------------------------------------------------------
* arc.sp  Delay and transition of one arc and side state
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

* Side inputs
${side_sources}

* Switching input and load
Vin   ${pin} 0 pwl(0 0 1n 0)
Cload ${output} 0 1f

Xcell ${ports} ${cell}

.control
set num_threads=1
${points}
.endc
.end
