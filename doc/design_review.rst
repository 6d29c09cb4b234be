Design review
=============

The plan was reviewed before any design work by reading and hand calculation.
The review showed seven faults, each with a failing case, and the plan carries
every fix. This table keeps each finding with the test or run that covers it
and the figure that run gives on this design. Figures are from the schematic
unless they say extracted.
Block benches run through ``make review`` (``signoff sim`` on one bench at the
named corners, kept under ``build/review/``). Rows of the specification run in
CI through ``signoff run signoff/addquen.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 22 20 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure on this design
   * - DR-1
     - A regular pfet pair leaves the preamplifier tail no headroom at 0.5 V
       common mode, ss_cold, 1.6 V.
     - high
     - pfet_01v8_lvt pair with its n-well on VDD, one long-channel PMOS tail.
     - ``preamp_op`` over vcm 0 to 0.5 V at ss_cold, ff_cold, and ff at
       125 C and 1.6 V (``make review-blocks``); the function, yield and
       offset rows at vcm 0.5 V, ss_cold (CI).
     - Tail margin over its Vdsat at least 0.25 V (ss_cold, vcm 0.5 V), tail
       current within 2.5% of 24 uA at ss_cold and 1.2% at ff 125 C 1.6 V.
       Rows: see below.
   * - DR-2
     - The preamplifier's output pole smears the sensitivity window; 0.53 ns
       reads +78% on the fit.
     - high
     - Preamplifier time constants at most 0.12 ns (pole at least 1.3 GHz).
       Not reached (open).
     - ``preamp_ac`` at tt and ss_hot (``make review-blocks``); the window
       row at tt (CI); ``tests/test_window.py`` reads the 0.53 ns case as
       +78% within 5 points.
     - Pole 0.37 GHz at tt and 0.30 GHz at ss_hot on the extraction (0.54
       and 0.46 GHz on the first schematic), short of 1.3 GHz. The window row
       holds at 20% on the schematic core and 18% on the extraction. See the
       attempts on the preamplifier pole.
   * - DR-3
     - An NMOS SR latch on the core nodes cannot decode them and loses its
       hold when the core quenches.
     - high
     - Strobed sense stage driving the SR latch; STROBE falls with CLK.
     - ``core_latch`` at tt, ss_cold and ff_cold, +-5 mV repeated and
       alternating and 0 V; ``latch`` at tt, on the analog top with CO - CON
       set by test currents (``make review-blocks``).
     - Q and QB never both below VDD/2, no OUT change from 3 ns after an
       edge to 1 ns after the next, no wrong decision, at all three corners.
   * - DR-4
     - Sinks equal to the tail let a common-gate branch cut off after a long
       full-scale input, so the next -5 mV decision is wrong.
     - medium
     - Sinks at least 1.25 times the whole tail.
     - ``preamp_op`` sink ratio; the function row's 1 us hold at +300 mV then
       -5 mV (CI); the same bench on a copy with the tail mirror 3% high
       (``make review-dr4``).
     - Sink ratio 1.30 to 1.37 over corners and common mode. The copy decides
       all 66 cycles at all four corners and both common-mode ends.
   * - DR-5
     - gm/Id 28 is beyond the weak-inversion ceiling hot, so a gain of 10 is
       out of reach.
     - medium
     - Gain budgeted from the hot gm/Id.
     - ``preamp_ac`` gain at all four corners (``make review-blocks``).
     - gm/Id reaches only 15.8 at tt and 13.9 at ss_hot, not 20. Gain 3.4 at
       tt, 3.5 at ss_hot, 4.3 at ss_cold, 3.4 at ff_cold. The offset and
       noise rows run on this gain.
   * - DR-6
     - A logic-threshold strobe does not track the ramp, so t_b/t_f falls to
       0.7 at ss_hot.
     - medium
     - STROBE from a replica ramp, tripped by a replica tail current.
     - ``ramp`` at all four corners (``make review-blocks``); the delay_2mv
       row (CI).
     - t_b/t_f 1.20 at tt, 1.14 at ss_hot, 1.24 at ff_cold, 1.94 at ss_cold
       (extracted, first clock edge after the operating point), so ss_cold
       misses 1.0 to 1.3 (open). Core differential at STROBE for 2 mV at
       ss_hot 169 mV on the schematic, 40 mV extracted (the smaller sign of
       the delay deck), where tau0 is 1.8 times as long. See the attempts on
       strobe tracking.
   * - DR-7
     - A bisection of whole-circuit transients takes most of CI's time.
     - medium
     - Each step starts from an operating point with CLK low and runs
       through one rising edge.
     - ``make review-offset``: one-edge against three-cycle search on three
       samples at ss_hot; the wall time of CI in the README. The testmode
       row runs the offset row's own one-edge search on each of its 20
       samples (CI).
     - The searches differ by at most 0.042 mV at 50 MHz and 0.033 mV with
       LL high, three samples at ss_hot on the extraction (``make
       review-offset``, ``make review-offset-ll``), against 0.43 mV before
       the light-load work. The preamplifier now hangs on its own lines,
       joined to PB and IREF through long switches that filter the ramp's
       kicks. Three attempts are recorded on the offset searches. Met.

Power, strobe and drawn front end
---------------------------------

The first cut met every row but left thin margins, so it was reviewed again
before the preamplifier and core were drawn. The new strobe scheme (the
replica tail on TAILG, a trip inverter powered in the high half) then had a
review of its own by a reviewer with no part in it, who worked its failing
cases on scratch decks. The crossings of ``doc/crossings.rst`` came last.
Figures are on the preamplifier and core extracted, with the other blocks on
their schematic, unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 22 24

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - Power 289 uW at tt leaves 4% to the 300 uW row before any wiring is
       added. The ramp and strobe take 38.7 uA, 31 uA of it in the low half
       where they do nothing.
     - medium
     - The replica tail sits on TAILG and the second ramp is gone. The trip
       inverter is lvt and powered only while CLK is high, and TRIP falls to
       ground after the trip. The bias bank runs at half current.
     - ``power`` (CI); ``power_blocks`` (``make review-blocks``)
     - 239 uW at tt. Ramp and strobe 21.8 uA (27.4 high, 16.2 low), bias
       10.4 uA.
   * - Strobe late at ss_cold: t_b/t_f 2.17 against 1.0 to 1.3, so the core
       waits about 0.4 ns at full swing.
     - medium
     - Attempt 4 on strobe tracking. The trip inverter has gain at 1.6 V and
       -40 C. The replica's excess current still grows slowly there.
     - ``ramp`` at four corners (``make review-blocks``)
     - 1.85 at ss_cold, 1.08 to 1.16 elsewhere. Open, in
       ``signoff/pending``.
   * - STROBE fires 0.40 ns after the clock edge at fs, 1.6 V, 125 C,
       before the ramp has started. TRIP rested at the follower's VSG
       (0.38 V), below the trip inverter's threshold, so the inverter read
       it as tripped when it powered up.
     - high
     - The follower's drain is opened in the low half (``XFF``), so TRIP
       rests high and the loop settles from above.
     - Scratch decks at fs and ff, 125 C, both supplies; ``ramp`` at the
       crossings (``make crossings``)
     - STROBE 1.58 ns after the edge at fs_hot. No strobe before the zero
       crossing of G at any crossing.
   * - t_b/t_f rose to 1.23 at tt and ff_cold with the 8.4 uA trip source.
     - low
     - Trip source 7.5 uA.
     - ``ramp`` (schematic)
     - 1.22 at tt, 1.26 at ff_cold.
   * - A sample whose offset lies beyond +-20 mV would read as 20 mV.
     - medium
     - A search that ends within one step of either end prints no
       ``offset_mv``, so the row fails.
     - ``make review-offset-range``: the offset search with 25 mV added at
       the input
     - Both samples print no ``offset_mv`` and say why. The 160 samples of
       CI lie within +-13 mV.
   * - The core carries 21 fF per node, twice the plan's, and drawing adds
       more.
     - low
     - Listed by device (datasheet). Halving the sense stage's pair took
       2 fF off but slowed the delay row from 2.27 to 2.30 ns, so it was not
       kept.
     - ``core_caps`` (``make review-blocks``, schematic)
     - 21.0 fF at tt, schematic. tau0 0.24 ns on the schematic and 0.43 ns
       extracted, after the wiring on CO was cut from 11.8 to 7.7 fF.
   * - The first drawn core gave the whole circuit a systematic offset of
       0.43 to 0.71 mV, from unequal couplings of ct, cs and NB into the two
       sides (CO-ct 1.19 against 0.81 fF, PO-ct 0.81 against 0.01 fF).
     - high
     - The core is drawn as an exact mirror image, with ct and cs on the
       axis and one crossover for each output pair.
     - An offset search with no mismatch on the extraction (scratch run)
     - Under 0.014 mV at tt and ss_cold. Every coupling pair equal within
       3.2%.
   * - The preamplifier's pole into the core is 0.37 GHz at tt and 0.30 GHz
       at ss_hot once drawn (0.54 and 0.46 GHz on the first schematic).
     - medium
     - Fold-node straps thinned, which took FN from 17.9 to 13.3 fF. The
       pole is set by the load resistors and the output node.
     - ``preamp_ac`` at four corners
     - Open (DR-2), in ``signoff/pending``. The window row holds at 20% on
       the schematic core, and at 18% on the extraction.
   * - The window's theory sigma used t_f against 1/R but tau0 from growth
       at -1.2 to -1.3 times 1/R, so it read 10 to 15 points wide.
     - medium
     - tau0 is referred to 1/R through the conductance where the growth was
       fitted.
     - ``window``, ``window_extracted`` (CI); ``tests/test_core_timing.py``
     - 20.0% on the schematic core and 18.3% extracted, at tt, limit 25%.
   * - At 0.1 V common mode, hot with fast NMOS, the preamplifier's input
       pair leaves saturation as the fold nodes rise to 0.45 V.
     - medium
     - NCAS lowered again after the bias bank change (XNCAS l=9). Four
       further attempts are recorded with the attempts on the preamplifier
       gain at the hot crossings.
     - ``preamp_ac`` at the crossings (``make crossings``)
     - Gain 1.94 at fs_hot, 2.83 at ff_hot_low (1.60 at fs_hot before this
       change). Open, in ``signoff/pending``. The function and delay rows
       hold at every crossing. 22 kOhm loads reach 3.05 at fs_hot once
       drawn but take the window row to 27.7% at tt, extracted.

Test mode
---------

The review found two points of the test mode sound, and each now has a run.
OUT is sampled on the falling edge. The stock flow times it with OUT arriving
1 to 3 ns after the rising edge at the slow and fast corners with a 5% derate,
and the worst setup slack is 4.67 ns (``flow``, CI). Counts of 0 and 64 fit the
7-bit frame. The logic bench reads 0, 1, 32, 63 and 64 back from SDO with no
failure (``logic``, CI), and the planted count that wraps at 63 fails it.

Model, logic and test mode on transistors
-----------------------------------------

A review of the model, the test-mode logic and their benches found that the
test mode had been shown only on the model, and that several checks were
weaker than they looked. The table keeps those findings and one more that
showed up while the test mode was brought onto transistors. Figures are from
the CI run named in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 22 24

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - The testmode row runs the model into the logic, so it shows that the
       logic counts and not that the circuit and the logic together read the
       offset.
     - high
     - The whole circuit runs with the RTL in Icarus under ngspice's
       d_cosim, and a DC staircase about each sample's searched offset is
       read back from SDO.
     - ``testmode_transistors`` at every corner, and on two mismatch samples
       at ss_cold and ss_hot (CI)
     - 0.05 to 0.06 mV with nominal devices at every corner, 0.49 mV
       (ss_hot) and 0.33 mV (ss_cold) on sample 1, 0 bad frames. About 2.1
       core-minutes a run.
   * - The one-edge offset search starts from an operating point with CLK
       low. In continuous clocking the comparator can trip 0.43 mV away from
       it, so frames at +-0.25 mV about the search's offset both read 64.
     - medium
     - Four frames at -0.75, -0.25, +0.25 and +0.75 mV about the offset, so
       the step is bracketed and the row reads the difference.
     - ``testmode_transistors`` (CI); a three-cycle search on the same deck
       (scratch run)
     - Sample 1 at ss_hot: -3.83 mV from the one-edge search, -4.26 mV from
       the three-cycle search, -4.33 mV from the count.
   * - Every model parameter had a default, so one left unset ran with a
       made-up value.
     - medium
     - Each parameter defaults to a value that no setting takes, and the
       model stops with ``$fatal`` at time 0 on one left unset or on
       T_B < T_F.
     - ``tests/test_model.py``, one case for each parameter and one for
       T_B < T_F
     - Each case stops with the model's message.
   * - model_delay at 5 mV is strobe-bound, so it tests little of the
       model's gain.
     - medium
     - Rows at 2 mV on the delay and on the core differential at STROBE. The
       model's t_b is now the straight ramp's t_b that gives the growth the
       core's own G(t) gives from its zero crossing to the strobe, because G
       runs past -g0 by the strobe at ss_cold and short of it at tt.
     - ``model_delay_2mv``, ``model_strobe_2mv`` (CI)
     - Delay within 1.74% (ss_cold), A_s v within 13.3% (ss_hot). Before
       the change to t_b the differential missed at ss_hot (29.7%).
   * - The window row ran on the extracted core, where the specification
       defines it on the schematic core.
     - medium
     - The window bench takes addquen_core from its schematic, and the
       extracted figure is kept as an own row.
     - ``window``, ``window_extracted`` (CI)
     - 20.0% on the schematic core (tau0 0.24 ns, t_f 0.86 ns), 18.3% on
       the extraction (tau0 0.43 ns, t_f 0.92 ns), at tt.
   * - The logic bench did not check the frame latency, so the logic passed
       with its release_sync clear removed.
     - medium
     - After every TM rise the first start bit must come exactly on the
       66th falling edge, counted from the first one after the rise. The
       clear's removal is a planted fault.
     - ``logic`` (CI); fault ``logic_release_kept.patch``
     - 0 failures. The fault gives 2, the second and third TM rises sending
       two edges early.
   * - The reset test looked only at SDO.
     - low
     - Every register is checked from the first falling clock edge with TM
       low, as an own row.
     - ``logic_reset_registers`` (CI)
     - 0 unknown register samples.
   * - With TM high before the first falling CLK edge the registers are
       never cleared (unknown in simulation, random in silicon). A random
       frame register then held SDO high over a whole counting window, and a
       random count spoiled the frame after a random sending phase.
     - medium
     - SDO is gated by the sending state, and the count is cleared as a
       frame's sending ends. The datasheet gives the entry sequence, and the
       transistor run follows it.
     - ``logic`` (CI): every start value of release_sync, sending and step,
       twice, on random decisions
     - 0 failures. The earlier RTL gave 489 on the same case.
   * - The parsers of the logic and flow benches had no tests.
     - low
     - Cases for good, garbled and missing records and reports. The parsers
       now live in the bench that runs them (``benches/logic.py``,
       ``benches/flow.py``).
     - ``tests/test_logic_bench.py``, ``tests/test_flow_reports.py``
     - Pass.
   * - Two tests of the offset read-back used one positive offset.
     - low
     - Offsets of +2.7 and -1.3 mV, 0.4 mV apart from the answer at most.
     - ``tests/test_testmode_sim.py``, ``tests/test_model.py``
     - A factor of 2 or a swapped sign in a copy of the model fails every
       case (scratch run).
   * - The fixtures of the command benches were SPICE text in Python, with
       the core's load typed as w=0.69 l=20 in four places and a hand copy of
       the analog top, so a change to the circuit would have left the
       measurements on the old one.
     - high
     - Each fixture is a plain deck of the analog top in ``benches/``, run
       through signoff's header and netlist with its parameters set by
       ``.param``. The core's load is read from a second core instance with
       its gates grounded (``benches/core_load.inc``).
     - ``window``, ``noise``, ``model`` (CI); ``tests/test_block_includes.py``,
       ``tests/test_core_timing.py``
     - Window 20.03% against 20.02% before, noise 0.501 mV as before, t_f
       and tau0 unchanged (tt).
   * - The latch fixture that sets the model's t_L, tau_L and V_L loaded CO
       and CON with 8 fF and typed resistors, where the extracted core gives
       21 fF or more, and took STROBE from a kit inverter.
     - medium
     - ``benches/latch_delay.sp`` runs the analog top, sets CO - CON by test
       currents into the core's own nodes and takes STROBE from the ramp.
       The fit's input is CO - CON measured at STROBE.
     - ``model`` at every corner (CI)
     - tau_L 0.019 ns against 0.025 ns before at tt, 0.036 against 0.040 ns
       at ss_hot. model_delay 2.00% at worst (ff_cold), 1.16% at tt.
   * - The transistor test-mode frames read 0 or 64, so the 50% point fell
       midway between two frames and the row had no resolution.
     - medium
     - A seeded Gaussian dither of 0.5 mV rms at the input, one value per
       clock period, and the resolution printed beside the error.
     - ``testmode_transistors`` at every corner and on both samples (CI)
     - Fractional counts at every corner (5, 17, 42, 59 at tt), resolution
       0.08 to 0.13 mV.
   * - ``make sim`` in a fresh clone failed for want of the drawn blocks.
     - medium
     - Every target that simulates through the configuration builds the
       GDS files first.
     - ``make sim`` in a fresh clone
     - Draws the two blocks, then 0 wrong decisions at tt, in 50 s.

Light-load range
----------------

The light-load range (LL high, 1 to 5 MHz) was reviewed by reading and hand
calculation before any design work, and that review showed three faults,
LL-1 to LL-3. Once the circuits ran, a reviewer with no part in designing
them worked cases through them on scratch decks, and the designers' own runs
turned up five more points. Figures are from the schematic bias bank, ramp
and latch with the preamplifier and core extracted, from the CI run named in
the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 26 8 26 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure on this design
   * - LL-1. Resting the ramp after the decision drops STROBE while CLK is
       high, so the ramp restarts and decides some 58 times in a 100 ns
       high half.
     - high
     - A done latch, set by the sense stage's first set or reset (DEC) and
       cleared only while CLK is low, rests the ramp and holds STROBE high
       until CLK falls. It runs in both ranges.
     - ``decisions_per_cycle`` and ``ll_decisions_per_cycle`` (every
       corner, CI); ``ll_reverse``, a +-5 mV input reversed in the middle of
       the high half at 1 MHz, and ``ll_strobe_per_cycle`` (every corner,
       CI); the planted fault ``done_latch_clock_phase``
     - At most one OUT transition per period in both ranges, no OUT change
       after the reversal, one STROBE rise per high half at every corner.
       The planted done latch cleared by the wrong clock phase strobes 131
       to 334 times per high half.
   * - LL-2. Dividing the core's input tail by 8 refers the cross-coupled
       pair's mismatch to the input by G/gm_in = 7, some 10 mV of offset.
     - high
     - The input tail keeps its full current, switched on at the rising
       edge (XNEN on TEN) and off by the done latch, and the ramp starts
       about 5 ns after the edge with LL high.
     - ``ll_offset_sigma`` (ss_cold and ss_hot, CI); ``ll_tail`` (the tail
       current at the ramp start in both ranges)
     - See the README for the offset sigma. The tail carries 96 to 99% of
       its 50 MHz current at the ramp start, 15.4 to 16.7 uA.
   * - LL-3. Dividing the legs of the lines that set the ramp's timing
       stretches t_f to 8 ns and leaves the core short of -G.
     - medium
     - Every full-speed leg (PB, PC, VREST) and its diode are eight
       identical fingers, seven of each switched off together with LL high.
     - ``bias`` at all four corners, every line in both ranges
       (``make review-blocks``)
     - Largest full-speed line shift across the ranges 0.09 mV (tt), 1.51
       (ss_cold), 1.86 (ss_hot), 1.43 (ff_cold), against 10 mV. t_b/t_f with
       LL high was not run on the ramp bench; the model's ramp start with LL
       high comes from ``strobe_time`` in both ranges.
   * - After LL turns over, the bias lines take 1 to over 2 us to settle
       within 1 mV (PC slowest), against the 20 to 90 ns that the review of
       the plan found. The preamplifier's lines NBP and PBP carry large
       gates on legs of 0.13 to 0.14 uA, and switching seven fingers moves
       their channel charge onto PB and PC. Found by the reviewer: at tt,
       PB 40 mV off and the preamplifier's output common mode at 0.6 V at
       the first edge after LL rises, power at 47 uW for that cycle.
     - medium
     - None yet. A precharge of each line to its level in the other range,
       or a boost current for a few hundred ns after an LL edge, would cut
       the settling. Every decision is right from 1 us after the change.
     - ``ll_mode_change`` and ``ll_mode_change_undecided`` (every corner,
       both directions, CI), whose deck prints each line's settling time
     - 0 wrong decisions and 0 undecided cycles at every corner. Settling
       of the slowest line over 2 us after LL rises at tt (PC), 1.2 us after
       it falls at tt.
   * - Switching the core's input tail on pulls its channel charge from the
       reference line, which rose some 30 mV and left the light-load tail
       20% high at the ramp start.
     - medium
     - XNDM, a third of XNIT's area on the inverse of TEN, gives the charge
       back at the same moment.
     - ``ll_tail`` at every corner
     - Tail at 96 to 99% of its 50 MHz current at the ramp start.
   * - With LL high the ramp source restarts from triode at each edge and
       pulls PB down by 8 mV, so the ramp runs 3% fast.
     - low
     - XPDM, a third of XPS1, turns on as the source restarts.
     - ``ll_tail``, ``ll_delay`` (CI)
     - Light-load delay 6.6 to 10.1 ns against the 30 ns row.
   * - The preamplifier's pole with LL high is 3.4 to 6.9 ns, not the plan's
       1 to 2 ns, so it is still settling at the 5 ns ramp start.
     - low
     - None needed: the preamplifier is within 2 to 5% of its settled
       output at the ramp start, and the light-load offset and delay rows
       hold.
     - ``preamp_ac`` with ll=1 at all four corners; ``ll_tail``
     - 4.9 ns at tt, 6.9 ns at ss_hot.
   * - The noise estimate divided the core's output noise by the gain at
       each frequency. With the light-load preamplifier's pole inside the
       window's band this read 5.2 mV with LL high at tt.
     - medium
     - The window-weighted output noise is referred to the input through
       the DC gain, as a slow input sees it.
     - ``noise`` and ``model`` (CI); ``tests/test_noise.py``
     - 0.42 mV with LL high and 0.38 mV at 50 MHz at tt (0.50 mV at 50 MHz
       with the old referral).
   * - The model's core growth fit stopped short once the done latch rested
       the ramp right after the decision.
     - low
     - The core timing deck holds DEC low through a fixture, so the tail
       stays full, as before the done latch.
     - ``model`` (CI)
     - Growth fit at every corner; model_delay within 1% at tt.

Self-biased blocks and feedback
-------------------------------

The bias bank is driven by the 10 uA reference into IREF and has no
self-biased loop, so it needs no start-up circuit. No block has a feedback
amplifier. The trip comparator's follower closes a local loop around the trip
inverter while CLK is high, and the ``ramp`` bench shows it settling on every
edge at every corner and crossing.
