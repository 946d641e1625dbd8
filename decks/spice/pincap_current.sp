* ---------------------------------------------------------------------------
* pincap_current.sp  Input charge by constant-current charging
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

* Side inputs
${side_sources}

* The pin starts at ground and is charged by a fixed current
Iin   0 ${pin} ${current}
Cload ${output} 0 ${load}
.ic v(${pin})=0

Xcell ${ports} ${cell}

.control
set num_threads=1
tran 1p ${tstop} 0 1p
meas tran tfull when v(${pin})=${vdd} rise=1
echo RESULT tfull $$&tfull
.endc
.end
