Preamplifier output pole (design review DR-2)
=============================================

The review asks for at least 1.3 GHz at PO-PON into the core, at tt and ss_hot
(``preamp_ac``). This is not a row of the specification, whose window row it
protects, and that row holds at tt. All figures are from the schematic.

Attempt 1, the first cut
  Pair w=64 l=0.5, sinks w=18 l=4, loads 18 kOhm, core input pair w=2 l=0.5.
  0.54 GHz at tt, 0.46 GHz at ss_hot, gain 3.4 (``preamp_ac``). The output
  node carries about 13.8 fF per side, half of it the core's input gates, and
  the fold node about 72 fF, mostly the pair's drain junction and the sinks'
  Cgd.

Attempt 2, lower gain with a core input pair w=1
  Pair w=32 nf=8, sinks w=11.4 l=2 nf=2, loads 12 kOhm, core input pair w=1
  l=0.5 on 14 uA. 1.37 GHz at tt, 1.20 GHz at ss_hot, gain 2.0. The offset
  sigma rose to 6.6 mV at ss_hot (``offset``, 10 samples), over the 6 mV row,
  because the core pair's mismatch is divided by a gain near 2. Not kept.

Attempt 3, the same with the core input pair at w=2
  1.07 GHz at tt, 0.93 GHz at ss_hot, gain 2.0, offset sigma 5.2 mV at ss_hot
  (10 samples), noise estimate 0.75 mV at tt against the 0.6 mV stretch row.
  Not kept, since it meets neither the review's 1.3 GHz nor the noise row and
  leaves the offset row little room.

Analysis
  With the pair's effective gm near 0.15 mS at ss_hot and 8.9 fF at PO, every
  unit of gain costs about 0.06 ns of output time constant, and the fold node
  adds about 0.08 ns at best. 1.3 GHz (0.12 ns) then needs a gain of at most
  1.5, where the core pair dominates the offset. The first cut stays, with the
  window row at 16% of its 25% (``window``, tt), because the measured window
  sigma (0.31 ns) is wider than the plan's 0.22 ns. A dedicated l=2 sink
  reference and more preamplifier current would move the trade, and the power
  row leaves about 10 uW for it.

After drawing
  The extracted preamplifier and core give 0.37 GHz at tt and 0.30 GHz at
  ss_hot (``preamp_ac``). The fold nodes carry about 13 fF of wiring each
  after their straps were thinned, and the core's inputs about 4 fF. The
  window row holds at 18% (``window``, extracted, tt).
