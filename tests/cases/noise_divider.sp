* Divider noise, 1.5 sqrt(4kT (1k || 2k)) referred to the input, flat in f
V1 top 0 dc 1.8 ac 1
X1 top middle divider
.control
noise v(middle) V1 dec 20 1k 100G
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
