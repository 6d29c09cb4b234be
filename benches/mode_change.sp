* Addquen light-load select turned over while clocking at 5 MHz, +-25 mV inputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 od=25m
.param ll=0 period=200n
.param change={2n+period/2+0.5n}
.param ll_change={2n+3.75*period}
.csparam ll_change={ll_change}
.csparam period={period}
.csparam tstop={ll_change+1u+6*period}

* inputs alternate in sign every period, changing after each falling edge
VSP SP 0 PULSE({vcm-od/2} {vcm+od/2} {change} 100p 100p {period-0.1n} {2*period})
VSN SN 0 PULSE({vcm+od/2} {vcm-od/2} {change} 100p 100p {period-0.1n} {2*period})

.control
save v(vdd) v(clk) v(out) v(sp) v(sn) v(xdut.xlatch.q) v(xdut.xlatch.qb)
save v(xdut.pb) v(xdut.pc) v(xdut.vrest) v(xdut.ncas) v(xdut.pbp) v(xdut.nbp)
option reltol=1e-4
tran 1n $&tstop 0 1n
let input = v(sp) - v(sn)

* rising clock edges
let rail = v(vdd)[0]
let half = rail / 2
let npoints = length(time)
let stop = time[npoints-1]
let clock = v(clk)
let rising = (clock[1,npoints-1] ge half) * (clock[0,npoints-2] lt half)
let edges = floor(mean(rising) * (npoints - 1) + 0.5)
let settled = ll_change + 1e-6

* Each edge's decision is read at 45% of the period, and the latch's Q and QB
* must then sit at opposite rails. Decisions count from 1 us after the change.
* Each bias line is read 5 ns before each edge, where the clock has been quiet
* longest, and has settled once every later reading is within 1 mV of the last.
let decisions = 0
let wrong_decisions = 0
let undecided_cycles = 0
let unmeasured = 0
let settle_ns = 0
foreach line pb pc vrest ncas pbp nbp
  meas tran final_$line find v(xdut.$line) at=$&stop
  let last_off_$line = 0
end
let k = 1
while k le edges
  let edge_$&k = 0
  meas tran edge_$&k when v(clk)=$&half rise=$&k
  let edge = edge_$&k
  let unmeasured = unmeasured + (edge le 0)
  let sample = edge + 0.45 * period
  let quiet = edge - 5e-9
  if quiet gt 0
    foreach line pb pc vrest ncas pbp nbp
      meas tran line_$line$&k find v(xdut.$line) at=$&quiet
      let off = abs(line_$line$&k - final_$line) gt 1e-3
      if off
        let last_off_$line = quiet
      end
    end
  end
  if sample le stop
    meas tran input_$&k find input at=$&edge
    meas tran out_$&k find v(out) at=$&sample
    meas tran q_$&k find v(xdut.xlatch.q) at=$&sample
    meas tran qb_$&k find v(xdut.xlatch.qb) at=$&sample
    let q = q_$&k
    let qb = qb_$&k
    let apart = ((q gt 0.8 * rail) * (qb lt 0.2 * rail)) + ((q lt 0.2 * rail) * (qb gt 0.8 * rail))
    let undecided_cycles = undecided_cycles + (apart eq 0)
    if edge ge settled
      let sign = input_$&k
      let level = out_$&k
      let right = (sign gt 0) * (level gt 0.8 * rail) + (sign lt 0) * (level lt 0.2 * rail)
      let decisions = decisions + 1
      let wrong_decisions = wrong_decisions + (right eq 0)
    end
  end
  let k = k + 1
end
foreach line pb pc vrest ncas pbp nbp
  let settle_$line = 1e9 * (last_off_$line - ll_change) * (last_off_$line gt ll_change)
  print settle_$line
  if settle_$line gt settle_ns
    let settle_ns = settle_$line
  end
end

if stop lt tstop - 1e-10
  echo "error: transient stopped early"
end
if decisions lt 4
  echo "error: fewer than 4 decisions read from 1 us after the change"
end
if unmeasured gt 0
  echo "error: a clock edge was counted but not measured"
end
if (stop ge tstop - 1e-10) * (decisions ge 4) * (unmeasured eq 0)
  print wrong_decisions decisions undecided_cycles settle_ns
end
.endc
.end
