* device ${k}: ${label}
Vdrain${k} drain${k} 0 ${drain}
${lines}
