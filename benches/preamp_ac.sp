Addquen preamplifier gain and bandwidth into the core
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc

.param vcm=0.3 ll=0

* differential input at the common mode, clock low at the operating point
VCM CM 0 {vcm}
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC 0.5 180

.control
set num_threads=1
save v(inp) v(inn) v(xdut.po) v(xdut.pon) v(sp) v(sn)

* The response is taken from the pair's gates. The 1 kOhm source and the pair's
* gate capacitance make a separate input pole, which is printed on its own.
foreach tenths 1 5
  alterparam vcm = 0.$tenths
  reset
  ac dec 50 1e3 100e9
  let response = (v(xdut.po) - v(xdut.pon))/(v(inp) - v(inn))
  let response_db = db(response)
  let gain_vcm0p$tenths = mag(response[0])
  let gain_db_vcm0p$tenths = response_db[0]
  let corner_db = response_db[0] - 3
  meas ac pole_hz_vcm0p$tenths when response_db=$&corner_db fall=1
  let pole_ghz_vcm0p$tenths = 1e-9*pole_hz_vcm0p$tenths
  let tau_ns_vcm0p$tenths = 1/(2*pi*pole_ghz_vcm0p$tenths)
  let input_db = db((v(inp) - v(inn))/(v(sp) - v(sn)))
  let input_corner_db = input_db[0] - 3
  meas ac input_pole_hz_vcm0p$tenths when input_db=$&input_corner_db fall=1
  let input_pole_ghz_vcm0p$tenths = 1e-9*input_pole_hz_vcm0p$tenths
  print gain_vcm0p$tenths gain_db_vcm0p$tenths pole_ghz_vcm0p$tenths tau_ns_vcm0p$tenths
  print input_pole_ghz_vcm0p$tenths
end
.endc

.end
