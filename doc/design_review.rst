Design review
=============

The plan was reviewed before any design work by reading and hand calculation.
The review showed seven faults, each with a failing case, and the plan carries
every fix. This table keeps each finding with the test or run that covers it
and the figure that run gives on this design. Figures are from the schematic.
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
     - Pole 0.54 GHz at tt and 0.46 GHz at ss_hot, short of 1.3 GHz. The
       window row holds. See the attempts on the preamplifier pole.
   * - DR-3
     - An NMOS SR latch on the core nodes cannot decode them and loses its
       hold when the core quenches.
     - high
     - Strobed sense stage driving the SR latch; STROBE falls with CLK.
     - ``core_latch`` at tt, ss_cold and ff_cold, +-5 mV repeated and
       alternating and 0 V; ``latch`` at tt (``make review-blocks``).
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
     - t_b/t_f 1.14 at tt, 1.07 at ss_hot, 1.15 at ff_cold, 2.07 at ss_cold,
       so ss_cold misses 1.0 to 1.2 (open). Core differential at STROBE for
       2 mV at ss_hot 119 mV. See the attempts on strobe tracking.
   * - DR-7
     - A bisection of whole-circuit transients takes most of CI's time.
     - medium
     - Each step starts from an operating point with CLK low and runs
       through one rising edge.
     - ``make review-offset``: one-edge against three-cycle search on three
       samples at ss_hot; the wall time of CI in the README.
     - The two searches agree within 0.039 mV on all three samples (limit
       0.05 mV). One search step takes about 0.3 s against 1.4 s.

Self-biased blocks and feedback
-------------------------------

The bias bank is driven by the 10 uA reference into IREF and has no
self-biased loop, so it needs no start-up circuit. No block has a feedback
amplifier. The trip comparator's followers close a local loop around one
inverter, and the ``ramp`` bench shows it settling on every edge.
