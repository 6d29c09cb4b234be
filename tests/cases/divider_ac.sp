* Resistor divider, AC
V1 top 0 dc 0 ac 1
X1 top middle divider
.control
ac dec 10 1e6 1e10
wrdata divider_ac.txt v(middle) v(top)
.endc
.end
