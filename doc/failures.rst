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

Bias bank at half current read low
  Halving the PMOS reference branch with a copy XN1 of half the width put
  every PB mirror 9 to 15% low at tt, because the narrow copy carries more
  than half of XN0's current and the single-finger reference is denser than
  its mirrors. XN1 now keeps XN0's width at twice the length (8.5 um), and XP0
  is one 8 um finger like the mirrors' fingers. The preamplifier tail is then
  within 3.1% of 24 uA at every corner (``preamp_op``, ``bias``).

Precharged trip node too slow
  A TRIP node precharged to VDD and discharged by the replica tail against the
  trip source fired STROBE 3 to 4 ns after the edge. Near VDD the source is in
  triode, so its current rises as TRIP falls and its large drain capacitance
  rides on TRIP. The trip node is held near the inverter threshold by a
  follower instead.

Current-limited trip inverter fired at the edge
  A trip inverter with a current-limited footer idles with its input high, so
  TRIPB sat near the nand's threshold at ff_cold and STROBE rose at the clock
  edge. The inverter is instead powered through a header only while CLK is
  high.

Trip inverter without gain at ss_cold
  With a regular or a balanced lvt trip inverter, the follower held TRIP
  (0.86 V) above the inverter threshold at 1.6 V and -40 C, so TRIPB sat at
  ground and the loop had no gain. TRIP then had to fall 0.4 V on the
  replica's small excess current before anything moved. The inverter now has
  a strong lvt PMOS and a weak NMOS, and the follower is three times wider, so
  TRIPB idles above ground at every corner.

Trimming the sense stage did not pay
  Halving the sense stage's input pair took about 2 fF off CO, but the sense
  stage then resolved more slowly and the delay row rose from 2.27 to 2.30 ns
  at ss_hot (``delay``). The pair was left as it was. The capacitance on CO by
  device is in the datasheet.

Offset search reading its own bound
  A sample whose offset lay beyond +-20 mV would have been read as 20 mV. The
  search now prints no ``offset_mv`` when it ends within one step of either
  end, so the row fails. ``make review-offset-range`` shows it with 25 mV added
  at the input.

t_f from TAILG read long
  Mapping the core's DC conductance through TAILG read t_f 21 to 34% long,
  because the cross pair's common source has to fall about 130 mV during the
  ramp and that charge comes out of the tail current. The conductance is now
  mapped through the cross pair's gate-source voltage, which leaves t_f within
  5.4% of the gm-based figure (``ramp``, worst at ss_cold).

STROBE at the clock edge at fs, 125 C
  With the follower's drain on ground, TRIP rested at the follower's VSG
  (0.38 V at fs, 1.6 V, 125 C) while CLK was low, below the trip inverter's
  threshold. When the inverter powered up at the rising edge it read TRIP as
  tripped, and STROBE came 0.40 ns after the edge, before the ramp, with
  15 mV on the core. The follower's drain is now opened in the low half
  (``XFF``), so TRIP rests high and settles from above after the edge. STROBE
  then comes 1.58 ns after the edge there (scratch deck, schematic).

Systematic offset of the first drawn core
  The first core layout gave the whole circuit 0.43 to 0.71 mV of offset with
  no mismatch, against 0.001 mV on the schematic. ct, cs and NB coupled
  unequally into the two sides (CO-ct 1.19 against 0.81 fF, PO-ct 0.81
  against 0.01 fF, PON-cs 1.12 against 0.11 fF), and they all move at the
  edge. The core is now an exact mirror image about its centre line, with ct
  and cs on the axis, and the offset is 0.001 mV (extracted, tt and ss_cold).

Window theory mixed two conductances
  The window bench compared the fitted sigma with sqrt(t_f tau0/2), where t_f
  was taken against g0 = 1/R but tau0 came from growth where G was already
  1.2 to 1.3 times g0 in magnitude. The theory sigma then read about 10%
  narrow, and the row 29% on the schematic once the strobe moved later. tau0
  is now referred to g0 through the conductance at the time of the growth fit
  (``window``, 13.6% on the schematic, 18.3% extracted at tt).

Mismatch switched on in nominal decks
  The offset, offset_cycles and yield decks set ``mc_mm_switch=1`` themselves.
  Their rows always run with samples, where signoff's header turns mismatch on
  anyway, but the model bench reused the offset deck on a nominal run and read
  -3.76 mV at tt. The header alone now decides, and the nominal search reads
  -0.016 mV (``model``, tt, extracted).

Latch fixture kept its last decision at 2 mV
  The first latch sweep of the model bench started at 2 mV held between CO
  and CON. At ff_cold the latch alone kept its previous decision at 2 mV in
  both signs, so its delay could not be read. The sense stage's memory through
  the set and reset gates is larger than 2 mV there. The sweep now starts at
  4 mV (``model``, ff_cold). Referred to the input through the core's gain at
  the strobe, about 24 or more at every corner (``model``), that memory is
  under 0.1 mV.

Core timing on a mismatch sample
  The testmode bench first measured the core's timing on each mismatch sample.
  The sample's offset put the core off balance before the ramp, and t_f could
  not be read (tt, samples 1 and 2). Cancelling the offset at the input still
  left the latch's own offset on the core. The bench now takes the model's
  timing, gains and noise from the corner's nominal devices in the same run,
  and only the offset from the sample (``testmode``, tt).

Model noise in the delay curve
  The first delay curve drew the model with its noise. At 0.5 mV and tt, noise
  of 0.5 mV rms flipped decisions and OUT missed edges. Transistors are silent
  in a transient, so the curve now draws the model without noise
  (``make delay-curve``).

Flow dropped a constraint without failing
  In a trial copy, an input delay on an unknown clock gave only an STA warning,
  and the stock flow went on and reported 5.63 ns of setup slack instead of
  3.27 ns, because OUT was no longer timed. The flow bench now fails on any STA
  warning in the flow's logs.

Open
----

Preamplifier output pole (DR-2)
  The pole of PO-PON into the core is 0.37 GHz at tt and 0.30 GHz at ss_hot
  on the extraction (``preamp_ac``), against the 1.3 GHz that the design
  review asks for. Drawing the fold nodes added about 11 fF each, and the pole
  is set mostly by the 18 kOhm loads against the output node. The window row
  holds at 18% (extracted, tt). Three attempts are recorded with the attempts
  on the preamplifier pole.

Strobe tracking at ss_cold (DR-6)
  At ss_cold t_b/t_f is 1.85 on the extraction against 1.0 to 1.3, while tt,
  ss_hot and ff_cold give 1.13, 1.08 and 1.16 (``ramp``). The trip itself
  comes 0.15 ns after G crosses zero, but the replica's excess current grows
  slowly there and TRIP takes the rest. The delay row holds at ss_cold
  (2.32 ns against 3 ns). Four attempts are recorded with the attempts on
  strobe tracking.

Core node capacitance after drawing
  tau0 = R C is 0.43 ns on the extraction against 0.24 ns on the schematic.
  The first drawn core added about 12 fF of wiring on each output, 4.4 fF of
  it between CO and CON, which counts twice for the differential signal.
  Shorter inner trunks, li-only drain strips and a smaller crossover brought
  the wiring to 7.7 fF (CO-CON 2.4 fF) and tau0 from 0.49 to 0.43 ns. Most of
  what is left is the quads' edge dummies, whose gate, source and drain sit on
  CO or CON and add about 8 fF per node (an AC test on the extraction). Dummies
  tied to VSS behind a diffusion break would take tau0 near 0.35 ns, and would
  change the quads' matching, so they were left for the next layout pass. The
  core holds 43 mV at STROBE for 2 mV at tt (``ramp``), and the sense stage
  does the rest.

Preamplifier gain hot at 0.1 V common mode
  At fs, 1.6 V, 125 C the gain at 0.1 V common mode is 1.94, and 2.83 at ff
  (``make crossings``). The fold nodes rise to 0.45 V hot and the input pair
  leaves saturation. Every crossing still meets the function and delay rows.
  Four attempts are recorded with the attempts on the preamplifier gain at the
  hot crossings. A bias change alone fixes ff but not fs, and the one design
  that meets both (22 kOhm loads, 3.05 at fs once drawn) takes the window row
  to 27.7% at tt extracted, over its 25%.

Test-mode frames after a random start
  With TM high before the first falling clock edge the logic's registers are
  never cleared. SDO followed the frame register's MSB even while counting, so
  a random frame held it high over a whole window, and the count was cleared
  as a frame's sending began, so a random count spoiled the frame after a
  random sending phase. The logic bench's random-start case gave 489 failures.
  SDO is now gated by the sending state and the count is cleared as sending
  ends, which leaves at most the first frame wrong (0 failures).

Staircase that missed the step
  The first transistor test-mode run read two frames at +-0.25 mV about the
  one-edge search's offset. On sample 1 at ss_cold and ss_hot both read 64,
  because the comparator in continuous clocking trips about 0.4 mV below the
  offset found from an operating point with CLK low (-4.26 against -3.83 mV
  at ss_hot, from a three-cycle search on the same deck). The staircase now
  has four frames, from -0.75 to +0.75 mV, and the row reads 0.50 mV there.

Model gain at the strobe
  The first 2 mV comparison put the model's core differential at STROBE 29.7%
  above the transistors' at ss_hot, against 25%. K_s assumed that G stops at
  -g0 once the ramp ends, but by the strobe G reaches only -0.93 g0 at tt and
  runs on to -1.56 g0 at ss_cold. The model's t_b is now the straight ramp's
  t_b with the same growth from the zero crossing of G to the strobe, and the
  strobe time itself is unchanged, so the delay is too.

Noiseless source resistors in the shared drive
  The noise estimate must leave out the 1 kOhm source resistors, so we first
  wrote ``noisy=0`` on RP and RN in ``benches/drive.inc``, which every
  whole-circuit deck includes. The test-mode deck on transistors then stopped
  at 72.5 ns with a timestep too small at the TM buffer's source, where input
  and TM breakpoints fall close together (tt, scratch copy). The drive is back
  as it was, and the noise deck alone turns the two resistors noiseless with
  ``alter`` before its ``.noise`` runs (0.501 mV at tt, as before).

Dither steps on the input's breakpoints
  The test-mode dither first changed at 12.5 ns and every 20 ns after, on the
  breakpoints of the input's own PWL source. The transient stopped at 72.5 ns
  with a timestep too small (tt, nominal devices). It now changes at 12.55 ns,
  still half a nanosecond after the falling clock edge, and runs at every
  corner.

Long steps in the light-load decks
  A 10 ps step over 4 us of the function pattern at 5 MHz took 4 minutes per
  run. A 1 ns or 200 ps maximum step at the default reltol gave 10 to 13
  wrong decisions of 21 at tt, because the core's few millivolts ride on a
  common mode that sets the step control's tolerance. The light-load decks
  now take a 1 ns maximum step with reltol 1e-4, which gave every OUT edge
  within 1 ps of the 10 ps run and took 12 s (tt, schematic).

A dead preamplifier that still passed
  The first cut of the light-load range ran the preamplifier's 50 MHz
  currents into its eightfold loads, so PO and PON sat near 0.1 V and the
  core's input pair was off. The light-load function bench still read 0
  wrong at tt, and the offset search found no crossing at ss_hot. The bias
  bank now divides the preamplifier's legs with LL high, and the light-load
  rows run at every corner and both common-mode ends.

Noise referred through a rolled-off gain
  The noise estimate divided the core's output noise by the gain at each
  frequency before the window weighting. With LL high the preamplifier's
  pole (about 5 ns) lies inside the window's band, and the estimate read
  5.2 mV at tt, which made the model decide 5 mV inputs wrongly. The
  window-weighted output noise is now referred through the DC gain (0.42 mV
  with LL high, 0.38 mV at 50 MHz, tt).

Core growth cut short by the done latch
  The model's core timing fits the core's growth from 30 to 100 mV at full
  tail. Once the done latch rested the ramp right after the decision, no
  growth run reached 100 mV at tt. The core timing deck now holds DEC low
  through a fixture, so the tail stays full as before.

A planted fault that stopped applying
  The planted ramp capacitor fault kept context lines that the light-load
  ramp changed (XNI1's gate), so it applied only with fuzz. Its patch was
  made again from the new ramp.

Too few edges at 1 MHz
  The function pattern holds +300 mV for 1 us, which is one period at 1 MHz,
  so the 1 MHz run had 17 edges and the deck's check for 20 printed no
  figure. The check now asks for the 17 edges that the pattern has at any
  clock.
