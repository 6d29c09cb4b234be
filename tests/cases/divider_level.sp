* Resistor divider from a top level that a parameter sets
.param level=1.5
V1 top 0 dc {level}
X1 top middle divider
.control
op
print v(middle)
.endc
.end
