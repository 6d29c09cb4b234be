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

* Each overdrive K writes overdrive_K.txt and prints overdrive_K. The loop's
* vectors live in the const plot, because every tran makes a new current plot.
.control
save v(clk) v(out)
setplot const
compose overdrives values 0.5m 1m 2m 5m 10m 20m 50m 100m 300m
let index = 0
while index < length(overdrives)
  let level = overdrives[index]
  alterparam od = $&level
  reset
  tran 5p 130n 0 20p
  wrdata overdrive_{$&index}.txt v(clk) v(out)
  let overdrive_{$&index} = level
  print overdrive_{$&index}
  setplot const
  let index = index + 1
end
.endc
.end
