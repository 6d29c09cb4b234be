Addquen preamplifier gain and bandwidth into the core
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.3

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* reference current into the bias bank
IREF VDD IREF 10u

* clock held low through a kit inverter, so TAILG rests at VREST
XCKD VDD VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4

* differential input through the source impedance
VCM CM 0 {vcm}
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC 0.5 180
RP SP INP 1k
RN SN INN 1k

* bias, preamp, and the core with its ramp and latch as the load
XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

* wires between blocks, as in the analog top
CWPO PO VSS 2f
CWPON PON VSS 2f
CWCO CO VSS 2f
CWCON CON VSS 2f
CWTAILG TAILG VSS 2f

.control
set num_threads=1
save v(inp) v(inn) v(po) v(pon) v(sp) v(sn)

* The response is taken from the pair's gates. The 1 kOhm source and the pair's
* gate capacitance make a separate input pole, which is printed on its own.
foreach tenths 1 5
  alterparam vcm = 0.$tenths
  reset
  ac dec 50 1e3 100e9
  let response = (v(po) - v(pon))/(v(inp) - v(inn))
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
