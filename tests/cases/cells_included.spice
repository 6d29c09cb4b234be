* Cells of a bench, with the extracted core included from its own file
.include "core_extracted.spice"
.subckt addquen_bias VDD VSS IREF NCAS PB PC VREST
RIREF IREF VSS 10k
.ends addquen_bias
