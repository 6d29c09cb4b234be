* The kit's mismatch switch as the header leaves it
.param mc_mm_switch=1
V1 top 0 dc {mc_mm_switch}
X1 top middle divider
.control
op
let switch_value = v(top)
print switch_value
.endc
.end
