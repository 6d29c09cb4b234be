Addquen datasheet
=================

Addquen is a clocked error comparator for the hysteretic and PFM loop of a
SKY130 power-management chip. It decides the sign of INP - INN on every rising
clock edge and holds it on OUT until the next one. This release has the
preamplifier and core drawn, and every row is simulated with those two blocks
extracted from their layout and the bias bank, ramp and latch on their
schematic. The test mode and its logic come later.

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

Figures are the worst over the corners named, from ``signoff run
signoff/addquen.toml`` (CI), with the preamplifier and core extracted, unless
the run is named. signoff marks these runs "on the schematic" in its table,
because the bias bank, ramp and latch are not drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Figure
     - Limit
   * - Decision delay, clock edge to OUT at 50%
     - 5 mV overdrive, all corners
     - 2.55 ns (ss_hot), 1.99 ns (tt)
     - 3 ns
   * - Decision delay at 2 mV
     - all corners
     - 2.59 ns (ss_hot), 2.01 ns (tt)
     - 1.5 ns (stretch, missed)
   * - Input offset, sigma
     - 40 samples, ss_cold and ss_hot
     - 4.47 mV (ss_hot, vcm 0.1 V), 3.98 mV (ss_cold)
     - 6 mV
   * - Yield at +-25 mV
     - 40 samples, ss_cold and ss_hot
     - 40 of 40
     - 40 of 40
   * - Input-referred noise, estimate from .noise over the window
     - all corners
     - 0.56 mV (ss_hot), 0.50 mV (tt)
     - 0.6 mV (stretch)
   * - Supply power
     - tt, 50 MHz
     - 239 uW
     - 300 uW
   * - Window sigma against sqrt(t_f tau0/2)
     - tt
     - 0.52 ns against 0.44 ns, 18%
     - 25%
   * - Preamplifier gain into the core
     - ``preamp_ac``
     - 3.4 (tt) to 4.2 (ss_cold)
     -
   * - Preamplifier output pole into the core
     - ``preamp_ac``
     - 0.37 GHz (tt), 0.30 GHz (ss_hot)
     -
   * - Ramp t_f, and t_b/t_f
     - ``ramp``
     - 1.00 ns and 1.13 (tt), 0.68 ns and 1.85 (ss_cold)
     -

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench takes the input-referred density from ``.noise`` with the clock low
and weights it by the Gaussian window.

Supply current by block
-----------------------

Each block on its own supply, tt, 1.8 V, 27 C, inputs alternating +-5 mV
(``power_blocks``, preamplifier and core extracted).

.. list-table::
   :header-rows: 1

   * - Block
     - Clock high (uA)
     - Clock low (uA)
     - Average (uA)
   * - Bias bank
     - 10.8
     - 10.0
     - 10.4
   * - Preamplifier
     - 64.1
     - 62.9
     - 63.5
   * - Core
     - 45.3
     - 18.3
     - 31.8
   * - Ramp and strobe
     - 27.4
     - 16.2
     - 21.8
   * - Latch
     - 7.2
     - 3.4
     - 5.3
   * - Total
     -
     -
     - 132.8 (239 uW)

The 10 uA reference into IREF is not counted.

Capacitance on CO
-----------------

At the operating point with the tail full (``core_caps``, tt, schematic), and
the wiring that the extraction adds.

.. list-table::
   :header-rows: 1

   * - Item
     - fF
   * - Gate of the cross-coupled device XNX2
     - 6.2
   * - Drain of XNX1 (junction and gate coupling, which the opposite swing
       doubles)
     - 5.2
   * - Drain of the input device XNI2
     - 2.5
   * - Gate of the sense stage's input device
     - 4.4
   * - End of the load resistor
     - 0.8
   * - Estimated wires (schematic)
     - 2.0
   * - Total, schematic
     - 21.0
   * - Extracted wiring on CO (CO-CON 2.4, CO-VSS 4.0, to PO and PON 0.5,
       to ct and cs 0.8)
     - 7.7

The growth of the core gives tau0 = R C of 0.24 ns on the schematic and
0.43 ns extracted.

Area
----

The drawn blocks, reported and not bound (``signoff run
signoff/frontend.toml``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - addquen_preamp
     - 2090
   * - addquen_core
     - 604

.. image:: plots/layout_frontend.png

How it works
------------

The preamplifier is a pfet_01v8_lvt pair on a 24 uA tail, folded into NMOS
common-gate devices over 32 uA sinks, with 18 kOhm res_high_po loads. It lifts
the ground-referred input to a common mode between 1.2 and 1.7 V, depending
on the corner, with a gain near 3.4.

The core is a pair of 10 kOhm res_high_po loads with an NMOS input pair on a
constant 16 uA tail and a cross-coupled pair on a tail that ramps up after the
clock edge. The net conductance of a core node falls from +G to -G over t_f
(about 1.0 ns at tt, extracted). The core then integrates its input over a Gaussian
window of sigma sqrt(t_f tau0/2), with tau0 = C/G near 0.43 ns once drawn, and amplifies
exponentially. In the low half of the clock the tail is off and the core
settles back to its plain resistive state.

The ramp is a current-starved inverter charging the tail gate (TAILG) against a
MIM capacitor. A replica tail, half the core's, sits on TAILG itself and sinks
from the trip node against a 7.5 uA source. A PMOS follower holds the trip node
near the threshold of an lvt trip inverter until the replica passes the
source, and the node then falls to ground. The inverter and the follower are
powered only while CLK is high. STROBE is the trip inverter's output ANDed
with the clock, and the sense stage of the latch then resolves the core's
differential. The sense stage sets an SR latch whose falling side is pulled
down only once the rising side is up, so Q and QB are never low together.
STROBE falls with CLK, the sense stage precharges, and the latch holds the
decision through the low half.
