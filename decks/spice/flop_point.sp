* ---------------------------------------------------------------------------
* flop_point.sp  Both edges of the output from one clock to output point
* ---------------------------------------------------------------------------
* point ${n}: slew ${slew_ns} ns, load ${load_pf} pF
alter Cload = ${load}

* A first clock edge stores the old value, and the data moves before each of
* the two timed clock edges. The output rises at the first and falls at the second.
${alters}
tran ${tmax} ${tstop} 0 ${tmax}
meas tran d1_${n} trig v(${clock}) val=${half} td=${t1} rise=1 targ v(${output}) val=${half} td=${t1} rise=1
meas tran s1_${n} trig v(${output}) val=${low} td=${t1} rise=1 targ v(${output}) val=${high} td=${t1} rise=1
meas tran e1_${n} integ i(Vsupply) from=${t1} to=${end1}
meas tran d2_${n} trig v(${clock}) val=${half} td=${t2} rise=1 targ v(${output}) val=${half} td=${t2} fall=1
meas tran s2_${n} trig v(${output}) val=${high} td=${t2} fall=1 targ v(${output}) val=${low} td=${t2} fall=1
meas tran e2_${n} integ i(Vsupply) from=${t2} to=${tstop}

* Output levels before each timed edge and at the end
meas tran a_${n} find v(${output}) at=${t1}
meas tran b_${n} find v(${output}) at=${t2}
meas tran c_${n} find v(${output}) at=${last}
echo RESULT d1_${n} $$&d1_${n}
echo RESULT s1_${n} $$&s1_${n}
echo RESULT e1_${n} $$&e1_${n}
echo RESULT d2_${n} $$&d2_${n}
echo RESULT s2_${n} $$&s2_${n}
echo RESULT e2_${n} $$&e2_${n}
echo RESULT a_${n} $$&a_${n}
echo RESULT b_${n} $$&b_${n}
echo RESULT c_${n} $$&c_${n}
