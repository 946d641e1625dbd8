let current${k} = abs(i(Vdrain${k}))
meas dc gate${k} find v(gate) when current${k}=${criterion} cross=1
echo RESULT gate${k} $$&gate${k}
