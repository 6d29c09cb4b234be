* Resistor divider whose level is declared on a continued .param line
.param scale=1
+ level=1.5
V1 top 0 dc {level*scale}
X1 top middle divider
.control
op
print v(middle)
.endc
.end
