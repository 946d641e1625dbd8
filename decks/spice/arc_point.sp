* point ${n}: slew ${slew_ns} ns, load ${load_pf} pF
alter Cload = ${load}

* Input rises from the DC state with the input low
alter @Vin[pwl] = [ ${pwl_rise} ]
tran ${tmax} ${tstop} 0 ${tmax}
meas tran d1_${n} trig v(${pin}) val=${half} rise=1 targ v(${output}) val=${half} ${out1}=1
meas tran s1_${n} trig v(${output}) val=${from1} ${out1}=1 targ v(${output}) val=${to1} ${out1}=1
meas tran q1_${n} integ i(Vin) from=${t1} to=${tstop}
meas tran e1_${n} integ i(Vsupply) from=${t1} to=${tstop}
echo RESULT d1_${n} $$&d1_${n}
echo RESULT s1_${n} $$&s1_${n}
echo RESULT q1_${n} $$&q1_${n}
echo RESULT e1_${n} $$&e1_${n}

* Input falls from the DC state with the input high
alter @Vin[pwl] = [ ${pwl_fall} ]
tran ${tmax} ${tstop} 0 ${tmax}
meas tran d2_${n} trig v(${pin}) val=${half} fall=1 targ v(${output}) val=${half} ${out2}=1
meas tran s2_${n} trig v(${output}) val=${from2} ${out2}=1 targ v(${output}) val=${to2} ${out2}=1
meas tran q2_${n} integ i(Vin) from=${t1} to=${tstop}
meas tran e2_${n} integ i(Vsupply) from=${t1} to=${tstop}
echo RESULT d2_${n} $$&d2_${n}
echo RESULT s2_${n} $$&s2_${n}
echo RESULT q2_${n} $$&q2_${n}
echo RESULT e2_${n} $$&e2_${n}
