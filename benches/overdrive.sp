* Addquen decision delay against overdrive, one transient each
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 od=5m

* INP - INN alternates in sign every cycle at od, so OUT moves at every edge.
* Edges 3 to 6 are read, each after a cycle of the same size.
VSP SP 0 PWL(0 {vcm+od/2} 12.5n {vcm+od/2} 12.6n {vcm-od/2} 32.5n {vcm-od/2} 32.6n {vcm+od/2}
+ 52.5n {vcm+od/2} 52.6n {vcm-od/2} 72.5n {vcm-od/2} 72.6n {vcm+od/2}
+ 92.5n {vcm+od/2} 92.6n {vcm-od/2} 112.5n {vcm-od/2} 112.6n {vcm+od/2})
VSN SN 0 PWL(0 {vcm-od/2} 12.5n {vcm-od/2} 12.6n {vcm+od/2} 32.5n {vcm+od/2} 32.6n {vcm-od/2}
+ 52.5n {vcm-od/2} 52.6n {vcm+od/2} 72.5n {vcm+od/2} 72.6n {vcm-od/2}
+ 92.5n {vcm-od/2} 92.6n {vcm+od/2} 112.5n {vcm+od/2} 112.6n {vcm-od/2})

* Each overdrive K prints overdrive_K and transistor_delay_ns_K, the worst
* delay from a rising clock edge to OUT at half the supply over edges 3 to 6.
* OUT rises on edges 3 and 5 and falls on 4 and 6. A measure that fails keeps
* the zero set before it, so the overdrive prints no delay. The loop's vectors
* live in the const plot, because every tran makes a new current plot.
.control
save v(vdd) v(clk) v(out)
setplot const
compose overdrives values 0.5m 1m 2m 5m 10m 20m 50m 100m 300m
let index = 0
while index < length(overdrives)
  let level = overdrives[index]
  alterparam od = $&level
  reset
  tran 5p 130n 0 20p

  let half = v(vdd)[0] / 2
  let worst = 0
  let unmeasured = 0
  let edge = 3
  while edge le 6
    let clock_$&edge = 0
    let out_$&edge = 0
    meas tran clock_$&edge when v(clk)=$&half rise=$&edge
    let start = clock_$&edge
    if (edge eq 3) + (edge eq 5)
      meas tran out_$&edge when v(out)=$&half rise=1 td=$&start
    else
      meas tran out_$&edge when v(out)=$&half fall=1 td=$&start
    end
    let delay = out_$&edge - start
    let unmeasured = unmeasured + (start le 0) + (delay le 0)
    if delay gt worst
      let worst = delay
    end
    let edge = edge + 1
  end
  let overdrive_{$&index} = level
  print overdrive_{$&index}
  if unmeasured eq 0
    let transistor_delay_ns_{$&index} = 1e9 * worst
    print transistor_delay_ns_{$&index}
  else
    echo "error: OUT did not follow every edge from 3 to 6"
  end
  setplot const
  let index = index + 1
end
.endc
.end
