* Resistor divider, operating point and step response
V1 top 0 dc 0 pulse(0 1.8 1n 10p 10p 5n 10n)
X1 top middle divider
.control
op
let middle = v(middle)
echo "middle_op = $&middle"
tran 10p 8n
meas tran middle_peak MAX v(middle)
meas tran rise_time WHEN v(middle)=0.6 RISE=1
wrdata divider.txt v(middle) v(top)
set wr_singlescale
set wr_vecnames
wrdata divider_single.txt v(middle) v(top)
.endc
.end
