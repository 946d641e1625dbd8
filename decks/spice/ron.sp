* ---------------------------------------------------------------------------
* ron.sp  Linear-region on-resistance of one conducting device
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

* Gate, and the output held near the rail of the conducting device
Vgate  ${pin}    0 ${gate}
Vdrain ${output} 0 ${drain}

Xcell ${ports} ${cell}

.control
set num_threads=1
op
let drain_current = i(Vdrain)
echo RESULT drain_current $$&drain_current
.endc
.end
