Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and
the fix. Figures are from the schematic, through ``signoff sim`` on the named
bench and corner.

Ramp step at the rising edge
  The current-starved inverter's source node floated up to VDD while CLK was
  low, and dumped its charge onto TAILG when the clock rose, so the tail current
  stepped instead of ramping. We now steer the ramp current into a dummy diode
  (``XPD1``, ``XNU1``) during the low half, which holds that node near the
  ramp's end level.

Fold nodes too high
  The first cascode gate put the preamplifier's fold nodes near 0.5 V, which
  left the sinks no margin at 1.6 V. A long, narrow diode (``XNCAS``, w=0.6
  l=6) now sets NCAS near 1.1 V and the fold nodes near 0.36 V at tt.

Preamplifier gain below the plan
  The plan's gm/Id of 20 is not reached by pfet_01v8_lvt at any reasonable
  size (15.8 at tt, 13.9 at ss_hot for w=64 l=0.5 at 12 uA). The gain is 3.4
  instead of 4.3 (``preamp_ac``, tt), and the offset and noise rows use that.

Strobe trip too slow
  The replica tail first fed a plain high-impedance node against a PMOS
  source. Near the end of the ramp the replica current rises slowly, and that
  node took more than 1 ns to reach the inverter threshold, so STROBE came
  5 ns after CLK at tt. The trip node (``TRIP``) is now held near the inverter
  threshold by two followers, so a few microamperes of net current flip it,
  and the trip is placed at about 45% of the full tail, where the current
  still rises fast.

Power over the limit
  A full-size replica tail and a 15 uA trip source gave 312 uW at tt
  (``power``). A half-size replica tail with a dummy for the gate load, and a
  6.9 uA source, gave 293 uW.

Power over the limit again, from an lvt trip inverter
  Making the trip inverter lvt as well as its followers sped up the strobe at
  ss_cold, but the inverter idles at its threshold and drew 15 uA more, so
  power reached 320 uW. The inverter is now a small regular one, and only the
  followers are lvt. The core's input tail went from 20 to 16 uA to pay for the
  wider sinks below, which leaves 289 uW.

Sinks too close to the tail
  Centring the preamplifier tail on 24 uA left the 30 uA sinks at 1.24 times
  the tail at tt (``preamp_op``), under the 1.25 that the design review asks
  for. The sinks now carry 32 uA, 1.30 to 1.37 times the tail over corners and
  common mode.

PMOS reference short of current at ss_cold
  At 1.6 V and -40 C the PMOS reference's gate (PB) sat at 0.22 V, which put
  the NMOS copy ``XN1`` into triode and every PB mirror 4% low (``preamp_op``).
  Every PB device is now twice as wide, so PB sits 0.1 V higher.

Preamplifier tail current low
  A single 19.2 um tail finger sat 4 mV lower in threshold than the reference
  and carried 3% less. The tail is now fingered like the reference and 3% wider
  than the ratio, for its lower V_SD, which centres it within 2.5% over common
  mode and corners (``preamp_op``, limit 5%).

Q and QB low together in the latch
  The first latch lifted Q through an NMOS follower, which cannot pass VDD/2
  at ss_cold, so QB fell first on every set. Lvt PMOS pull-ups now lift the
  rising side, and the falling side is pulled down only through a device gated
  by the rising side (``core_latch``, ``both_low`` 0 at every corner).

Decision tilted by the stored state
  At ff_cold two 8.4 mV decisions against the stored state went wrong. The
  pull-ups' gate capacitance loaded the sense nodes by about 1.5 fF more on
  one side, depending on Q. The pull-ups are now driven through separate
  inverters (``setb``, ``resetb``).

Sense stage slow on a tie at ss_cold
  With standard threshold devices, Vtn + |Vtp| exceeds 1.6 V, so at balance
  both cross pairs of the sense stage barely conducted and a 0 V input took
  until 3.5 ns to resolve. Lvt cross pairs, without the internal precharge
  devices, resolve it by 2.4 ns.

Time step too small at a clock edge
  With the clock source's first edge at 1.95 ns, ngspice stopped at the fifth
  falling edge with "timestep too small". The breakpoints of the clock and
  input sources nearly coincided there. The clock now starts at 2 ns, and the
  inputs change half a nanosecond after the falling edges.

Wrong decisions from a coarse time step
  With a 100 ps largest step, the function bench made four wrong decisions at
  ff_cold that a 20 ps step does not. Every whole-circuit deck now limits the
  step to 20 ps.

Open
----

Preamplifier output pole (DR-2)
  The pole of PO-PON into the core is 0.54 GHz at tt and 0.46 GHz at ss_hot
  (``preamp_ac``), against the 1.3 GHz that the design review asks for. The
  output node carries about 12 fF at 18 kOhm, of which the core's input pair
  is about 6.5 fF, and the fold node about 72 fF. The window row still holds
  at tt (16% against 25%), because the measured sigma (0.31 ns) is wider than
  the plan's 0.22 ns. Three attempts are recorded with the attempts on the
  preamplifier pole.

Strobe tracking at ss_cold (DR-6)
  The trip compares the replica tail's current with a fixed share of the
  reference, but the core's conductance crosses zero at a current that falls
  with temperature (gm/Id rises when cold), and the trip comparator is slowest
  at 1.6 V and -40 C. At ss_cold t_b/t_f is 2.07 against 1.0 to 1.2, while tt,
  ss_hot and ff_cold give 1.14, 1.07 and 1.15 (``ramp``). The delay row still
  holds at ss_cold (2.40 ns against 3 ns). A trip reference that scales as
  1/(mu R^2), from a constant-gm cell with a res_high_po resistor, brought
  ss_cold to 1.44 for about 10 uA more. The attempts on strobe tracking record
  each try.
