* Addquen bias lines under the clock: shift of each line's mean from its DC point, and ripple
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3
.param ll=0 period=20n
.csparam ll={ll}
.csparam from={2n+7*period}
.csparam tstop={2n+10*period}

* inputs at 5 mV, the same sign every cycle
VSP SP 0 {vcm+0.0025}
VSN SN 0 {vcm-0.0025}

* The DC point is the operating point with the clock low. The lines are read
* over the last three periods of ten, after they have settled.
.control
save v(iref) v(xdut.pb) v(xdut.pc) v(xdut.vrest) v(xdut.ncas) v(xdut.pbp) v(xdut.nbp)
op
foreach line pb pc vrest ncas pbp nbp
  let dc_$line = v(xdut.$line)
end
let dc_nb = v(iref)
if ll gt 0
  option reltol=1e-4
  tran 1n $&tstop 0 1n
else
  tran 10p $&tstop 0 20p
end
foreach line pb pc vrest ncas pbp nbp
  meas tran mean_$line avg v(xdut.$line) from=$&from to=$&tstop
  meas tran high_$line max v(xdut.$line) from=$&from to=$&tstop
  meas tran low_$line min v(xdut.$line) from=$&from to=$&tstop
  let {$line}_shift_mv = 1e3 * (mean_$line - op1.dc_$line)
  let {$line}_ripple_mv = 1e3 * (high_$line - low_$line)
  print {$line}_shift_mv {$line}_ripple_mv
end
meas tran mean_nb avg v(iref) from=$&from to=$&tstop
meas tran high_nb max v(iref) from=$&from to=$&tstop
meas tran low_nb min v(iref) from=$&from to=$&tstop
let nb_shift_mv = 1e3 * (mean_nb - op1.dc_nb)
let nb_ripple_mv = 1e3 * (high_nb - low_nb)
print nb_shift_mv nb_ripple_mv
.endc
.end
