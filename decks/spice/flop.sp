* ---------------------------------------------------------------------------
* flop.sp  Transients of a flip-flop with every input driven
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}
${integration}

* Supplies; VPWR and VPB draw through one source so that its current is the cell's
Vsupply SUPPLY 0 ${vdd}
Vvpwr   SUPPLY VPWR 0
Vvpb    SUPPLY VPB  0
Vvgnd   VGND 0 0
Vvnb    VNB  0 0

* Inputs, whose waveforms each block sets
${input_sources}

* Load
Cload ${output} 0 ${load}

Xcell ${ports} ${cell}

.control
set num_threads=1
${blocks}
.endc
.end
