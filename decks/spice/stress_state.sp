* state ${k}: ${state}
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
let last = length(time) - 1
${reads}
destroy all
