* ---------------------------------------------------------------------------
* constraint_reference.sp  Clock to output delay with a long margin
* ---------------------------------------------------------------------------
* Reference trial at ${offset_ns} ns
let offset = ${offset}
${clock_lines}
alter @Vclock[pwl] = clock
${data_lines}
alter @Vdata[pwl] = data
tran ${tmax} ${tstop} 0 ${tmax}
meas tran crossing when v(${output})=${half} ${output_edge}=1 from=${edge_s}
meas tran final find v(${output}) at=${final_s}
let reference = crossing * 1e9 - ${edge_ns}
echo RESULT reference $$&reference
echo RESULT reference_final $$&final

* The delay is kept as text, as printed, so that the deck and Python judge from one value
set reference = "$$&reference"
destroy all
