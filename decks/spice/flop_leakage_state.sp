* ---------------------------------------------------------------------------
* flop_leakage_state.sp  Supply current of one stored state after settling
* ---------------------------------------------------------------------------
* state ${k}: ${state}

* A clock edge stores the value, the inputs then move without clocking in
* another, and the cell settles until the stop
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran middle_${k} find i(Vsupply) at=${middle}
meas tran supply_${k} find i(Vsupply) at=${tstop}
meas tran q_${k} find v(${output}) at=${tstop}
echo RESULT middle_${k} $$&middle_${k}
echo RESULT supply_${k} $$&supply_${k}
echo RESULT q_${k} $$&q_${k}
