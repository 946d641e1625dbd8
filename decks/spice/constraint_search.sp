* ---------------------------------------------------------------------------
* constraint_search.sp  One constraint search of a flip-flop by bisection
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

* Clock, constrained pin and load; the trials alter both sources
Vclock  ${clock} 0 pwl(0 0 1n 0)
Vdata   ${data} 0 pwl(0 0 1n 0)
Cload   ${output} 0 ${load}

* A ramp of MARK centred on the deadline, where Q is read
Vmark   MARK 0 pwl(0 0 1n 0)

Xcell ${ports} ${cell}

.control
set num_threads=1
${trials}
.endc
.end
