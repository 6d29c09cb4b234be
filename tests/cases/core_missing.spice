* Netlist without the core
.subckt addquen_preamp VDD VSS INP INN PO PON NB NCAS PB LL
RPO VDD PO 10k
RPON VDD PON 10k
.ends addquen_preamp
