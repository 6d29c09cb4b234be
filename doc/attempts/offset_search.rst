One-edge and three-cycle offset searches (design review DR-7)
=============================================================

The review asks that the one-edge search, which every mismatch row uses, agree
within 0.05 mV with a plain search that clocks three cycles per step, on three
samples at ss_hot (``make review-offset``, vcm 0.3 V). Before the light-load
work the two differed by 0.43 mV (sample 1) and 0.37 mV (sample 3) on the
extraction. Under the 50 MHz clock PB and NCAS then sat 7.6 and 8.7 mV from
their DC point at tt, and the preamplifier's tail hung on PB beside the ramp
and trip sources, whose gates are kicked at every edge.

Attempt 1, preamplifier lines of their own
  The first cut of the light-load bias bank gave the preamplifier's tail and
  sinks their own lines (PBP and NBP), each with its own 5 uA leg, so the ramp
  sources' kicks no longer reached them, and the done latch rests the ramp
  after each decision. On the schematic at ss_hot the searches differ by
  0.015, 0.042 and 0.046 mV on samples 1 to 3 (run ``build/ll/dr7_first``,
  not kept). Met, but the two legs cost 10 uA at 50 MHz.

Attempt 2, the lines joined to PB and IREF with LL low
  The light-load bias bank joins PBP to PB and NBP to IREF through transmission
  gates (w=2 l=0.15) with LL low, so the preamplifier mirrors the old lines at
  no extra current. The searches differ by 0.007, 0.000 and 0.034 mV
  (schematic, ss_hot, a scratch copy of the design with those gates). Met.
  Under the clock PB still ripples by 24 mV at tt (``bias_clocked``).

Attempt 3, long joins as a filter
  The joins were lengthened to w=0.42 l=8, so with the preamplifier's own
  gates they form a low-pass of some 100 ns between PB or IREF and the
  preamplifier. The searches differ by 0.012, 0.007 and 0.000 mV (schematic,
  ss_hot). This is the design as built. The figures of the design on the
  extraction, in both ranges, are in the design review and the README.
