* point ${n}: slew ${slew_ns} ns, load ${load_pf} pF
alter @Vin[pwl] = [ ${pwl} ]
alter Cload = ${load}
tran ${tmax} ${tstop} 0 ${tmax}
meas tran d1_${n} trig v(${pin}) val=${half} ${in1}=1 targ v(${output}) val=${half} td=${t1} ${out1}=1
meas tran s1_${n} trig v(${output}) val=${from1} td=${t1} ${out1}=1 targ v(${output}) val=${to1} td=${t1} ${out1}=1
meas tran d2_${n} trig v(${pin}) val=${half} td=${t2} ${in2}=1 targ v(${output}) val=${half} td=${t2} ${out2}=1
meas tran s2_${n} trig v(${output}) val=${from2} td=${t2} ${out2}=1 targ v(${output}) val=${to2} td=${t2} ${out2}=1
meas tran q1_${n} integ i(Vin) from=${t1} to=${t2}
meas tran q2_${n} integ i(Vin) from=${t2} to=${tstop}
echo RESULT d1_${n} $$&d1_${n}
echo RESULT s1_${n} $$&s1_${n}
echo RESULT d2_${n} $$&d2_${n}
echo RESULT s2_${n} $$&s2_${n}
echo RESULT q1_${n} $$&q1_${n}
echo RESULT q2_${n} $$&q2_${n}
