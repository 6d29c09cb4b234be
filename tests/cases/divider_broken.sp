* Divider of a subcircuit that does not exist
V1 top 0 dc 1.8
X1 top middle nosuch
.op
.end
