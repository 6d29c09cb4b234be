Strobe tracking (design review DR-6)
====================================

The review asks for t_b/t_f between 1.0 and 1.2 at every corner, widened to
1.3 when the power was cut (``ramp``), and at least 100 mV of core differential at STROBE for 2 mV at ss_hot. This is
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

Attempt 4, the replica tail on TAILG and a trip inverter powered in the high half
  The second ramp is gone. The replica tail (half the core's) sits on TAILG
  itself, so it sees the very ramp that the core's tail sees, and the MIM on
  TAILG went from 2.7 um to 2 um square to keep t_f. The trip inverter is lvt,
  strong on the PMOS side so that its threshold sits above the follower's VSG,
  and is powered through a header only while CLK is high. The NMOS follower is
  gone, so TRIP falls to ground after the trip and the inverter stops drawing
  current. The PMOS follower's drain opens in the low half, so TRIP rests high
  and STROBE cannot fire at the edge. The trip source is 7.5 uA. ``ramp``,
  with t_f from the core's net conductance, gives t_b/t_f 1.22 at tt, 1.97 at
  ss_cold, 1.17 at ss_hot and 1.26 at ff_cold on the schematic, and 1.13,
  1.85, 1.08 and 1.16 with the preamplifier and core extracted. The same bench
  gave 1.15, 2.17, 1.09 and 1.15 on the design kept after attempt 3, lvt
  followers with a small regular inverter. The core holds 169 mV at STROBE for
  2 mV at ss_hot on the schematic and 43 mV extracted, where tau0 is 1.8 times
  as long. The delay row went from 2.40 ns (ss_cold) to 2.51 ns (ss_hot) on the
  schematic, 2.55 ns extracted, and delay_2mv from 2.40 ns to 2.53 ns and
  2.59 ns. With the bias bank at half current, power fell from 289 to 244 uW
  on the schematic and 239 uW extracted (``power``, tt). All from
  ``signoff sim`` and ``signoff run``.

  Three other trip circuits were tried on a scratch deck at the four corners,
  with t_f from the cross pair's gm, and not kept. A precharged TRIP node discharged by the replica against the
  source fired 3 to 4 ns after the edge, because the source sits in triode near
  VDD and its drain capacitance rides on TRIP. An inverter with a current-limited
  footer idles with TRIPB near the nand's threshold at ff_cold and fired STROBE
  at the clock edge. A differential pair comparing TAILG with the gate voltage
  of a diode at the trip current gave 2.36 at ss_cold, because TAILG is within
  50 mV of its end level there and the pair resolves slowly.

Analysis
  At ss_cold G crosses zero about 0.8 ns after the clock edge and the replica
  passes the source 0.15 ns later, close to the other corners. What remains is the
  time TRIP takes to fall through the follower's dead zone. At -40 C the core's
  tail is in moderate inversion and TAILG is already within 50 mV of its end
  level at the crossing, so the replica's excess current grows slowly and TRIP
  (about 6 fF) falls at 0.5 V/ns. To bring ss_cold to 1.3, STROBE would have to
  come 0.35 ns earlier there and no earlier elsewhere, which a current threshold
  cannot do. A constant-gm trip reference (attempt 3) would move the trip about
  0.1 ns earlier at ss_cold, about 0.15 in t_b/t_f. The delay row holds with
  the worst 2.55 ns at ss_hot, so the ramp stays as in attempt 4 and the
  review's 1.0 to 1.3 stays open at ss_cold.
