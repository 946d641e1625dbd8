* ---------------------------------------------------------------------------
* flop_input_point.sp  One input's rise and fall with the output held
* ---------------------------------------------------------------------------
* point ${n}: ${pin} at slew ${slew_ns} ns, rising at ${t1} and falling at ${t2}

* A first clock edge stores the output's value, and the input then moves twice
${alters}
tran ${tmax} ${tstop} 0 ${tmax}
meas tran q1_${n} integ i(V${pin}) from=${t1} to=${t2}
meas tran e1_${n} integ i(Vsupply) from=${t1} to=${t2}
meas tran q2_${n} integ i(V${pin}) from=${t2} to=${tstop}
meas tran e2_${n} integ i(Vsupply) from=${t2} to=${tstop}

* The output must not move
meas tran low_${n} min v(${output}) from=${t1} to=${tstop}
meas tran high_${n} max v(${output}) from=${t1} to=${tstop}
echo RESULT q1_${n} $$&q1_${n}
echo RESULT e1_${n} $$&e1_${n}
echo RESULT q2_${n} $$&q2_${n}
echo RESULT e2_${n} $$&e2_${n}
echo RESULT low_${n} $$&low_${n}
echo RESULT high_${n} $$&high_${n}
