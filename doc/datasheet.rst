Addquen datasheet
=================

Addquen is a clocked error comparator for the hysteretic and PFM loop of a
SKY130 power-management chip. It decides the sign of INP - INN on every rising
clock edge and holds it on OUT until the next one. This first release is the
analog part on schematic. The test mode, its logic and the drawn preamplifier
and core come later, and every figure here is from the schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.6 to 1.98 V
   * - INP, INN
     - input
     - Divided output and reference, common mode 0.1 to 0.5 V, driven through
       about 1 kOhm
   * - CLK
     - input
     - 50 MHz clock, full swing; the decision is made on the rising edge
   * - IREF
     - input
     - 10 uA reference current into the pin
   * - OUT
     - output
     - Latched decision, high when INP > INN, valid from 3 ns after the rising
       edge to 1 ns after the next; drives 20 fF
   * - TM, SDO
     - input, output
     - Test mode and serial count, not in this release

Operating conditions
--------------------

Supply 1.6 to 1.98 V, temperature -40 to 125 C, clock 50 MHz. The corners
simulated are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and
capacitors high), ss_hot (1.6 V, 125 C, high) and ff_cold (1.98 V, -40 C, low).

Performance
-----------

Figures are the worst over the corners named, on the schematic, from CI
(``signoff run signoff/addquen.toml``) unless the run is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Figure
     - Limit
   * - Decision delay, clock edge to OUT at 50%
     - 5 mV overdrive, all corners
     - 2.40 ns (ss_cold), 1.85 ns (tt)
     - 3 ns
   * - Decision delay at 2 mV
     - all corners
     - 2.40 ns (ss_cold), 1.86 ns (tt)
     - 1.5 ns (stretch, missed)
   * - Input offset, sigma
     - 40 samples, ss_cold and ss_hot
     - 3.97 mV (ss_hot)
     - 6 mV
   * - Yield at +-25 mV
     - 40 samples, ss_cold and ss_hot
     - 40 of 40
     - 40 of 40
   * - Input-referred noise, estimate from .noise over the window
     - all corners
     - 0.66 mV (ss_hot), 0.60 mV (tt)
     - 0.6 mV (stretch, missed)
   * - Supply power
     - tt, 50 MHz
     - 289 uW
     - 300 uW
   * - Window sigma against sqrt(t_f tau0/2)
     - tt
     - 0.354 ns against 0.306 ns, 16%
     - 25%
   * - Preamplifier gain
     - ``make review``
     - 3.4 (tt) to 4.3 (ss_cold)
     -
   * - Ramp t_f, and t_b/t_f
     - ``make review``
     - 0.93 ns and 1.14 (tt), 0.67 ns and 2.07 (ss_cold)
     -

Area
----

Not drawn yet, so no area is reported.

How it works
------------

The preamplifier is a pfet_01v8_lvt pair on a 24 uA tail, folded into NMOS
common-gate devices over 32 uA sinks, with 18 kOhm res_high_po loads. It lifts
the ground-referred input to a common mode between 1.2 and 1.7 V, depending
on the corner, with a gain near 3.4.

The core is a pair of 10 kOhm res_high_po loads with an NMOS input pair on a
constant 16 uA tail and a cross-coupled pair on a tail that ramps up after the
clock edge. The net conductance of a core node falls from +G to -G over t_f
(about 0.93 ns at tt). The core then integrates its input over a Gaussian
window of sigma sqrt(t_f tau0/2), with tau0 = C/G near 0.2 ns, and amplifies
exponentially. In the low half of the clock the tail is off and the core
settles back to its plain resistive state.

The ramp is a current-starved inverter charging the tail gate (TAILG) against a
MIM capacitor. A replica ramp with the same capacitor, current and rest level
drives a half-size replica tail, whose current is compared against a fixed
reference. When it passes, STROBE rises and the sense stage of the latch
resolves the core's differential. The sense stage sets an SR latch whose falling
side is pulled down only once the rising side is up, so Q and QB are never low
together. STROBE falls with CLK, the sense stage precharges, and the latch holds
the decision through the low half.
