Strobe tracking (design review DR-6)
====================================

The review asks for t_b/t_f between 1.0 and 1.2 at every corner (``ramp``),
and at least 100 mV of core differential at STROBE for 2 mV at ss_hot. This is
not a row of the specification. The delay row, which it protects, holds at
every corner. All figures are from the schematic.

Attempt 1, trip node held by followers
  The replica tail (half the core's) against a 6.9 uA PB mirror, with the trip
  node held near the inverter threshold by two regular followers. t_b/t_f is
  1.23 at tt, 1.08 at ss_hot, 1.27 at ff_cold and 2.18 at ss_cold.

Attempt 2, lvt followers and inverter
  1.10 at tt, 1.02 at ss_hot, 1.14 at ff_cold and 1.72 at ss_cold, but the lvt
  inverter idles at its threshold and draws 15 uA more, so power rose to
  320 uW against the 300 uW row. An inverter at l=1 saves that current but
  stretches ss_cold to 2.8.

Attempt 3, a trip current from a constant-gm cell
  A constant-gm cell (a w=1 l=0.4 device, four of them over a 15 kOhm
  res_high_po) sets the trip current as 1/(mu R^2), which follows the current at
  which the core's conductance crosses zero. With lvt followers and inverter it
  gave 1.01 at tt, 1.22 at ss_hot, 1.02 at ff_cold and 1.44 at ss_cold, at a
  cost of about 10 uA and a start-up circuit. Not kept for the power.

Kept
  lvt followers with a small regular inverter: 1.14 at tt, 1.07 at ss_hot,
  1.15 at ff_cold and 2.07 at ss_cold, at 289 uW. At ss_cold the trip comes
  late because the trip comparator is slowest at 1.6 V and -40 C and because the
  core's conductance crosses zero at a lower share of the tail current when cold.
  The core then holds 341 mV for 2 mV at STROBE, and the delay is 2.4 ns against
  3 ns.
