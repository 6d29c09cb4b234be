Corner crossings
================

The sign-off corners hold process, supply and temperature together in four
combinations. Here each block's shortest bench and the whole-circuit function
and delay benches ran once more at the crossings that the operating range
allows, with the passives pulled against the transistors. The cases are the
corners of ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.6 V
     - 125 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.6 V
     - -40 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - sf_cold, sf_hot
     - sf
     - 1.6 V
     - -40 C, 125 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.6 V
     - -40 C, 125 C
     - typical

All figures come from one run of ``make crossings`` (``signoff sim`` on
``benches/crossings.toml``, runs under ``build/crossings/BENCH``), except the
latch and ramp rows. Those two benches later moved onto the analog top (the
latch's CO - CON set by test currents into the core, the ramp read on the
first clock edge after the operating point), and their rows come from running
them alone at the same cases (``signoff sim benches/crossings.toml latch`` and
``ramp``). The
preamplifier and core are simulated from their extraction, except in
``bias`` and ``preamp_op``, which read device currents inside the
preamplifier and so run on the schematic. A figure passes against the
specification's row where the bench has one (function, delay) and otherwise
against the design review's target, which is named in the bound column.

.. list-table::
   :header-rows: 1
   :widths: 16 12 40 18 8

   * - Case
     - Bench
     - Figure
     - Bound
     - Result
   * - every case
     - function
     - 0 wrong decisions of 66 at vcm 0.1 and 0.5 V
     - 0 (function row)
     - pass
   * - every case
     - delay
     - worst 2.48 ns (sf_hot), best 1.74 ns (ff_cold_rc_high)
     - 3 ns (delay row)
     - pass
   * - every case
     - core_latch
     - Q and QB never both low, OUT never changes outside its window, no wrong
       decision
     - DR-3
     - pass
   * - every case
     - latch
     - no wrong decision, Q and QB never both low, OUT steady; strobe to OUT
       0.25 to 0.60 ns for the small input, which reads 5.7 to 26.7 mV at
       STROBE over the cases (10 mV at tt)
     - DR-3
     - pass
   * - every case
     - bias
     - preamplifier tail 24.0 to 24.7 uA, reference branch 4.92 to 5.09 uA
     - within 5% of 24 uA (DR-1)
     - pass
   * - every case
     - preamp_op
     - tail margin over its Vdsat at least 0.207 V (sf_cold), tail error at
       most 3.1%, sink ratio 1.28 to 1.33
     - margin above 0, 5%, 1.25 (DR-1, DR-4)
     - pass
   * - ff_hot_low
     - preamp_ac
     - gain 2.83 at vcm 0.1 V, 3.55 at 0.5 V; pole 0.29 GHz
     - gain 3.0 (own frontend row), pole 1.3 GHz (DR-2)
     - miss
   * - fs_hot
     - preamp_ac
     - gain 1.94 at vcm 0.1 V, 3.05 at 0.5 V; pole 0.33 GHz
     - as above
     - miss
   * - other five cases
     - preamp_ac
     - gain 3.16 to 4.73; pole 0.33 to 0.40 GHz
     - as above
     - gain pass, pole miss
   * - ff_hot_low
     - ramp
     - t_b/t_f 1.04, 32 mV at STROBE for 2 mV
     - 1.0 to 1.3, 100 mV (DR-6)
     - miss (core at STROBE)
   * - ss_cold_rc_low
     - ramp
     - t_b/t_f 1.30, 58 mV at STROBE for 2 mV
     - as above
     - miss
   * - ff_cold_rc_high
     - ramp
     - t_b/t_f 1.71, 94 mV at STROBE for 2 mV
     - as above
     - miss
   * - sf_cold
     - ramp
     - t_b/t_f 1.63, 117 mV at STROBE for 2 mV
     - as above
     - miss (t_b/t_f)
   * - sf_hot
     - ramp
     - t_b/t_f 0.99, 35 mV at STROBE for 2 mV
     - as above
     - miss
   * - fs_cold
     - ramp
     - t_b/t_f 1.55, 64 mV at STROBE for 2 mV
     - as above
     - miss
   * - fs_hot
     - ramp
     - t_b/t_f 0.81, t_f 1.43 ns, 17 mV at STROBE for 2 mV
     - as above
     - miss

What the misses mean
--------------------

Every case decides every cycle of the function pattern and meets the delay
row. The misses are margins of the design review, and each stands in
``signoff/pending``.

The preamplifier loses gain at 0.1 V common mode when hot with fast NMOS
(1.94 at fs_hot, 2.83 at ff_hot_low). The fold nodes rise to about 0.45 V hot,
because the long NCAS diode's overdrive grows with temperature, while the
input pair's drain must stay below its gate (0.1 V) plus its threshold, which
is lowest hot. The pair then leaves saturation. The bias bank at half current
first made it worse (gain 1.0 at fs_hot), and NCAS was lowered again (XNCAS
l=9), which gives 1.94. The design before this change gave 1.60 there. A
cascode bias that follows the sinks' Vdsat rather than a long diode would
hold the fold nodes near 0.3 V at every temperature.

The strobe's place in the ramp, t_b/t_f, spreads from 0.81 to 1.71 over the
crossings. At fs_hot the tail already conducts at its rest level, so G starts
near zero and t_f stretches to 1.43 ns (2.53 ns on the 22 ns edge of the
earlier ramp bench). The core then holds only 8 times the input at STROBE.
The attempts on strobe tracking record what was tried.

Light-load range
----------------

The function and delay benches ran once more at the seven crossings with LL
high at 5 MHz (``make crossings-ll``, preamplifier and core extracted). Every
crossing decides the function pattern right at both common-mode ends, with
one OUT transition per period at most. The block benches at the crossings
ran with LL low only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wrong decisions (vcm 0.1, 0.5 V)
     - Delay at 5 mV (ns)
   * - ff_hot_low
     - 0, 0
     - 6.32
   * - ss_cold_rc_low
     - 0, 0
     - 7.62
   * - ff_cold_rc_high
     - 0, 0
     - 9.11
   * - sf_cold
     - 0, 0
     - 8.87
   * - sf_hot
     - 0, 0
     - 6.73
   * - fs_cold
     - 0, 0
     - 6.93
   * - fs_hot
     - 0, 0
     - 4.66

The slowest crossing, ff_cold_rc_high, has the high MIM capacitance that
sets the ramp start delay, but its waveforms were not read, so that is the
likely cause only.
