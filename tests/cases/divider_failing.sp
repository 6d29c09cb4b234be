* Divider whose measure finds no crossing
V1 top 0 dc 0 pulse(0 1.8 1n 10p 10p 5n 10n)
X1 top middle divider
.tran 10p 8n
.meas tran never WHEN v(middle)=5
.end
