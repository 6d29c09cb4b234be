Preamplifier gain at the hot crossings
======================================

The preamplifier must give a gain of at least 3.0 at 0.1 and 0.5 V common mode
(``preamp_ac``). This is the project's own bound, the ``preamp_gain`` row of the
drawn front end, carried over to the corner crossings. It is not a row of the
specification. With the preamplifier extracted, the present design gives 1.94 at
0.1 V and 3.05 at 0.5 V at fs_hot, and 2.83 and 3.55 at ff_hot_low.

On the schematic at fs_hot and 0.1 V, the tail node sits at 0.44 V and the fold
node at 0.365 V (``preamp_op``), so the input pair has 77 mV across it against a
Vdsat of 0.12 V. Its output conductance (0.10 mS, from the device operating
point of the same circuit) then competes with the 0.27 mS of XNC1, and nearly
a third of the signal current is lost before the cascode. The sinks have a
Vdsat of 0.27 V there, so the fold node has almost no room between the two.

Attempt 1, a shorter NCAS diode
  XNCAS w=0.6 l=6 in place of l=9, in the bias bank alone, so no new layout.
  The fold node falls to 0.27 V at fs_hot and 0.28 V at ff_hot_low
  (``preamp_op``, schematic). With the preamplifier extracted (``preamp_ac``)
  the gain is 2.64 at 0.1 V and 2.86 at 0.5 V at fs_hot, 3.25 and 3.35 at
  ff_hot_low, and 2.99 and 2.95 at sf_hot, which passed before. The main corners
  keep 3.31 or more. The sinks now sit at their Vdsat hot, and the sink ratio
  falls to 1.25 at sf_hot. A shorter diode (l=4.5) gives 2.52 and 2.57 at
  fs_hot. Not kept, because fs_hot misses at both common modes and sf_hot joins
  it. The lower fold node trades the pair's loss for the sinks' loss.

Attempt 2, a cascode bias from replicas of the sink and of XNC1
  XNCAS is replaced by a replica stack on 2.5 uA (XPCAS w=4 l=2). A diode XNCR
  w=0.5 l=0.15 runs at XNC1's 5 uA per um, so NCAS sits one XNC1 Vgs above its
  source NCASX. Below it a sink replica XNSR l=4 on NB, wider than its current
  needs, sets NCASX a little under its Vdsat. Bias bank only, preamplifier
  extracted for ``preamp_ac``.

  =========  ====================  ===================  ===================
  XNSR w     fold node (schem.)    fs_hot gain          sf_hot gain
  =========  ====================  ===================  ===================
  1.8        0.33 to 1.02 V        0.31, 2.94           3.17, 3.13
  2.0        0.22 to 0.67 V        2.41, 3.00           2.70, 2.66
  2.25       0.18 to 0.26 V        2.64, 2.84           2.43, 2.40
  =========  ====================  ===================  ===================

  Gains are at 0.1 and 0.5 V. At w=1.8 the replica can't carry its current and
  NCASX rises to NB (gain 0.72 at tt, 0.1 V). At w=2.25 the fold node is
  nearly flat over temperature, while the sinks' Vdsat rises by 0.1 V from cold
  to hot, so the hot sinks fall to a ratio of 1.09 at sf_hot. Not kept. The sink
  replica works near its knee, where a few percent of current error moves
  NCASX by hundreds of millivolts, and the narrow replicas do not follow the
  wide devices they copy. The present long diode already follows the sinks'
  Vdsat with 0.08 to 0.13 V to spare at every corner.

Attempt 3, more source-gate voltage in the input pair
  Inside the preamplifier, so the layout would have to be redrawn. Run on the
  schematic (``preamp_ac`` and ``preamp_op``, ``--schematic``), bias bank
  unchanged.

  A regular-threshold pair (pfet_01v8, same size) lifts the tail node by about
  0.5 V and gives 3.15 and 3.09 at fs_hot and 3.65 and 3.56 at ff_hot_low. At
  0.5 V common mode the tail then leaves saturation at ss_cold (tail margin
  -0.12 V, gain 1.79) and at fs_cold (-0.09 V, gain 2.73).

  The lvt pair at l=1 (w=64) lifts the tail node by 85 to 100 mV, with the
  tail margin at least 0.17 V (ss_cold). The gain is 2.61 and 2.85 at fs_hot,
  3.24 and 3.32 at ff_hot_low, and 3.02 and 2.94 at sf_hot, because the denser
  pair has less gm per current. Neither is kept.

Attempt 4, 22 kOhm loads and XNCAS l=7
  The loads go from l=37 to l=45 (w=0.69), which raises the load by 22% at every
  corner, and XNCAS goes to l=7, which holds the fold node at 0.30 V at fs_hot
  (0.26 V at tt). This changes the preamplifier, so the layout must be redrawn
  (both load strips 8 um longer). Every figure below is from the schematic.

  =================  ==========  ==========  =========================
  Corner             gain 0.1 V  gain 0.5 V  fold node at 0.1 V
  =================  ==========  ==========  =========================
  tt                 4.14        4.08        0.26 V
  ss_cold            5.12        4.99        0.20 V
  ss_hot             4.16        4.10        0.29 V
  ff_cold            4.25        4.14        0.24 V
  ff_hot_low         3.88        4.14        0.30 V
  fs_hot             3.06        3.55        0.30 V
  sf_hot             3.75        3.70        0.30 V
  ss_cold_rc_low     3.88        3.77        0.21 V
  fs_cold            4.59        4.42        0.21 V
  =================  ==========  ==========  =========================

  Gains are from ``preamp_ac`` and fold nodes from ``preamp_op``. The sink
  ratio stays at 1.27 or more (sf_hot). At the main corners, the whole circuit
  makes no wrong decision at 0.1 and 0.5 V (``function``), the delay is at most
  2.51 ns (ss_hot, 1.96 ns at tt, ``delay``) and the power 241 uW at tt
  (273 uW at ff_cold, ``power``). The offset sigma is 3.36 mV at ss_hot and
  0.1 V over 10 samples (``offset``), where the present schematic gives 3.48 mV
  in the same run. The output pole falls from 0.50 to 0.36 GHz at tt and from
  0.41 to 0.29 GHz at ss_hot (``preamp_ac``, schematic, 0.1 V), and the output
  common mode from 1.22 to 1.16 V at fs_hot.

  Two neighbours were run first. Loads at l=43 with XNCAS l=7 give 2.93 at
  fs_hot and 0.1 V. With XNCAS l=6 they give 3.03, but the sinks leave
  saturation hot and the sink ratio is 1.248 at sf_hot.

  This attempt meets the bound at both crossings on the schematic and keeps the
  main corners, but the slower output pole widens the window. The window row
  reads 23.4% at tt on the schematic (``window``, fitted sigma 0.398 ns against
  0.323 ns), where the present schematic gives 13.6%.

  It was then drawn, with both load strips at l=45 in the layout script. The
  front end stays DRC and LVS clean (``signoff run signoff/frontend.toml``,
  SIGNOFF PASS, preamplifier 2387 um2). With the preamplifier extracted, the
  gain is 3.05 and 3.57 at fs_hot and 3.88 and 4.14 at ff_hot_low
  (``preamp_ac``, output pole 0.26 GHz at fs_hot), so the bound holds. The
  window row, however, reads 27.7% at tt extracted (``window``, fitted sigma
  0.564 ns against 0.442 ns) against its limit of 25%, where the present
  design gives 18.3%. Not kept, because it fails a row of the specification.
  The noise estimate, the 40-sample offset and the other crossing benches were
  not rerun with it.

Analysis
  At fs_hot the pair needs its drain about 0.2 V below its source, which sits
  at 0.44 V for 0.1 V common mode, while the sinks need about 0.3 V to stay
  saturated. No NCAS, from a diode or from a replica, can satisfy both, and
  the gain at 0.5 V is only 3.05 there to begin with. A bias bank change alone
  can fix ff_hot_low (attempt 1) but not fs_hot. What works is gain margin in
  the preamplifier, which lets the fold node move down into the sinks' knee.
  The 22 kOhm loads pay for it with a lower output pole, which moves the design
  review's pole target further away and, once drawn, breaks the window row. Lower-Vdsat sinks (l=2 from their own reference) would widen the
  window instead of trading within it, but they need a new bias line into the
  preamplifier and give more offset from the sinks.
