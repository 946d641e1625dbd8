* vector ${k}: ${state}
${alters}
op
let supply_${k} = i(Vsupply)
echo RESULT supply_${k} $$&supply_${k}
