* vector ${k}: ${state}
${alters}
op
${prints}
