* Addquen input-referred noise at the operating point, clock low
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.include benches/core_load.inc
.param vcm=0.3
.param ll=0

* VTEN is a measurement fixture, not part of the IP. With LL high the core's
* input tail is on only from the clock edge to the decision, and VTEN holds it
* on here, with the clock low.
VTEN xdut.ten 0 {vdd}

* differential input at the common mode
VSN SN 0 {vcm}
VIN SP SN DC 0 AC 1

* The core's own loads sit in parallel on RT, so they make the noise of R/2.
* VRT holds RT, so their noise is read as the current through VRT, which HRT
* turns into 1 V per A. IRT is the probe current that .noise refers it to.
* Both are measurement fixtures, not part of the IP.
IRT 0 RT DC 0 AC 1
HRT LOADNOISE 0 VRT 1

* KLU must stay off, because it breaks .noise.
.control
op
let load_pair_ohm = (v(vdd) - v(rt))/abs(i(vrt))
print load_pair_ohm

* the source resistors' noise is the bench's, not the IP's
alter rp noisy = 0
alter rn noisy = 0

noise v(xdut.co,xdut.con) vin dec 20 1k 100g
setplot noise1
wrdata noise_core.txt inoise_spectrum
wrdata noise_core_output.txt onoise_spectrum

noise v(xdut.po,xdut.pon) vin dec 20 1k 100g
setplot noise3
wrdata noise_preamp.txt inoise_spectrum

noise v(loadnoise) irt dec 10 1k 1meg
setplot noise5
wrdata noise_load.txt onoise_spectrum
.endc
.end
