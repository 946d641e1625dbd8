* ---------------------------------------------------------------------------
* constraint_trial.sp  One trial, judged at the deadline and at the end
* ---------------------------------------------------------------------------
* Trial ${tag}
let offset = ${offset}
${clock_lines}
alter @Vclock[pwl] = clock
${data_lines}
alter @Vdata[pwl] = data

* Deadline of the push-out rule
let deadline = ${edge_ns} + ${push} * $$reference
let mark = vector(6)
let mark[0] = 0
let mark[1] = 0
let mark[2] = (deadline - ${mark_half_ns}) * 1e-9
let mark[3] = 0
let mark[4] = (deadline + ${mark_half_ns}) * 1e-9
let mark[5] = ${vdd}
alter @Vmark[pwl] = mark
tran ${tmax} ${tstop} 0 ${tmax}

* Output at the deadline and at the end; neither measure can fail
meas tran level find v(${output}) when v(MARK)=${half} rise=1
meas tran final find v(${output}) at=${final_s}
let passed = (level ${side} ${half}) & (final ${side} ${half})
echo RESULT deadline_${tag} $$&deadline
echo RESULT level_${tag} $$&level
echo RESULT final_${tag} $$&final
echo RESULT pass_${tag} $$&passed
${record}
destroy all
