* Cells of a bench, with the extracted core included from its own file
.include "core_extracted.spice"
.subckt addquen_bias VDD VSS IREF LL NCAS PB PC VREST NBP PBP
RNBP NBP VSS 100k
RPBP PBP VSS 100k
RIREF IREF VSS 10k
.ends addquen_bias
