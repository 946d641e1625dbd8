* ---------------------------------------------------------------------------
* off_current.sp  Drain current of one device held off
* ---------------------------------------------------------------------------
* ${title}

.lib ${models} ${section}
.temp ${temp}
.option ${options}

Vdrain drain 0 ${vdd}
Xdevice drain 0 0 0 ${model} w=${width} l=${length}

.control
set num_threads=1
op
let drain_current = i(Vdrain)
echo RESULT drain_current $$&drain_current
.endc
.end
