* ---------------------------------------------------------------------------
* stress.sp  Node levels of every input vector, one operating point each
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

* Supplies
Vvpwr VPWR 0 ${vdd}
Vvpb  VPB  0 ${vdd}
Vvgnd VGND 0 0
Vvnb  VNB  0 0

* Inputs
${input_sources}

Xcell ${ports} ${cell}

.control
set num_threads=1
${vectors}
.endc
.end
