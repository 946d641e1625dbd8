* ---------------------------------------------------------------------------
* idvg.sp  Threshold by constant current, fresh and aged device
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.temp ${temp}
.option ${options}

* Common gate, source and bulk; one drain per device
Vgate   gate   0 0
Vsource source 0 ${source}
Vbulk   bulk   0 ${source}
${devices}

.control
set num_threads=1
dc Vgate 0 ${vdd} ${step}
${measures}
showmod m.x${first}.m${model} : toxe epsrox
.endc
.end
