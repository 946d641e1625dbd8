* ---------------------------------------------------------------------------
* arc.sp  Delay and transition of one arc and side state
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
Vvpwr VPWR 0 ${vdd}
Vvpb  VPB  0 ${vdd}
Vvgnd VGND 0 0
Vvnb  VNB  0 0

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
