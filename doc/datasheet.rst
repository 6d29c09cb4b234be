Addquen datasheet
=================

Addquen is a clocked error comparator for the hysteretic and PFM loop of a
SKY130 power-management chip. It decides the sign of INP - INN on every rising
clock edge and holds it on OUT until the next one. In test mode it counts the
ones among 64 decisions and shifts the count out on SDO, so production test
can read the offset with no analog probe. The preamplifier and core are drawn,
and every transistor figure below comes from a netlist with those two blocks
extracted from their layout and the bias bank, ramp and latch on their
schematic. The test-mode logic is synthesisable SystemVerilog, hardened on
sky130hd with the stock OpenROAD flow.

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
     - 50 MHz clock with LL low, 1 to 5 MHz with LL high, full swing. The
       decision is made on the rising edge
   * - LL
     - input
     - Light-load range, 1.8 V logic level, high for clocks of 1 to 5 MHz
   * - IREF
     - input
     - 10 uA reference current into the pin
   * - OUT
     - output
     - Latched decision, high when INP > INN, valid from 3 ns after the rising
       edge with LL low and from 30 ns with LL high, to 1 ns after the next
       edge. Drives 20 fF and the test-mode logic
   * - TM
     - input
     - Test mode, active high. Low clears the test-mode logic at once. Hold
       it low over a falling CLK edge before raising it (see Test mode)
   * - SDO
     - output
     - Serial count in test mode, low while TM is low. It changes on the
       falling edge of CLK and is read on the rising edge

Operating conditions
--------------------

Supply 1.6 to 1.98 V, temperature -40 to 125 C, clock 50 MHz. The corners
simulated are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and
capacitors high), ss_hot (1.6 V, 125 C, high) and ff_cold (1.98 V, -40 C, low).
The test-mode logic is timed at the kit's ss_100C_1v60 and ff_n40C_1v95
libraries with a 5% derate.

Performance
-----------

Figures are the worst over the corners named, from ``signoff run
signoff/addquen.toml`` (CI) unless another run is named. Transistor figures
have the preamplifier and core extracted. signoff marks these runs "on the
schematic" in its table, because the bias bank, ramp and latch are not drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Figure
     - Limit
   * - Decision delay, clock edge to OUT at 50%
     - 5 mV overdrive, all corners, extracted
     - 2.55 ns (ss_hot), 1.99 ns (tt)
     - 3 ns
   * - Decision delay at 2 mV
     - all corners, extracted
     - 2.59 ns (ss_hot), 2.01 ns (tt)
     - 1.5 ns (stretch, missed)
   * - Input offset, sigma
     - 40 samples, ss_cold and ss_hot, extracted
     - 4.47 mV (ss_hot, vcm 0.1 V), 3.98 mV (ss_cold)
     - 6 mV
   * - Yield at +-25 mV
     - 40 samples, ss_cold and ss_hot, extracted
     - 40 of 40
     - 40 of 40
   * - Input-referred noise, estimate from .noise over the window
     - all corners, extracted
     - 0.44 mV (ss_hot), 0.38 mV (tt)
     - 0.6 mV (stretch)
   * - Supply power
     - tt, 50 MHz, extracted
     - 239 uW
     - 300 uW
   * - Window sigma against sqrt(t_f tau0/2)
     - tt, schematic core
     - 0.39 ns against 0.32 ns, 20%
     - 25%
   * - Window sigma against sqrt(t_f tau0/2)
     - tt, extracted core
     - 0.52 ns against 0.44 ns, 18%
     - 25% (own row)
   * - Model delay against the transistors
     - 5 mV, vcm 0.1 and 0.5 V, all corners, model and extracted
     - 2.00% (ff_cold), 1.16% (tt)
     - 15%
   * - Model delay against the transistors
     - 2 mV, vcm 0.1 and 0.5 V, all corners, model and extracted
     - 2.13% (ss_cold), 1.17% (tt)
     - 15% (own row)
   * - Model core differential at STROBE against CO - CON
     - 2 mV, both signs, vcm 0.1 and 0.5 V, all corners, model and extracted
     - 13.3% (ss_hot), 9.5% (tt)
     - 25% (own row)
   * - Test-mode offset against the transistor offset
     - 5 samples at every corner, model and logic with the sample's
       extracted offset
     - 0.14 mV (ss_hot), 0.09 mV (tt)
     - 1 mV
   * - Test-mode offset on transistors against the offset search
     - every corner with nominal devices, and 2 samples at ss_cold and
       ss_hot, extracted with the logic
     - 0.49 mV (sample 1 at ss_hot), 0.33 mV (sample 1 at ss_cold), 0.05
       to 0.06 mV with nominal devices, each read to 0.08 to 0.13 mV
     - 1 mV
   * - Test-mode frames on transistors
     - the same runs
     - 0 bad frames, 0 wrong decisions through the TM changes
     - 0
   * - Logic bench and reset test
     - Icarus, model and logic
     - 0 failures in 3790 frames, 0 unknown outputs, 0 unknown registers
     - 0
   * - Test-mode logic through the stock flow
     - sky130hd, slow and fast corners, 5% derate
     - 0 route violations, setup slack 4.67 ns (slow), hold slack
       0.125 ns (fast)
     - 0, and no negative slack
   * - Preamplifier gain into the core
     - ``preamp_ac``, extracted
     - 3.4 (tt) to 4.2 (ss_cold)
     -
   * - Preamplifier output pole into the core
     - ``preamp_ac``, extracted
     - 0.37 GHz (tt), 0.30 GHz (ss_hot)
     -
   * - Ramp t_f, and t_b/t_f
     - ``ramp``, extracted
     - 0.92 ns and 1.20 (tt), 0.63 ns and 1.94 (ss_cold), first clock
       edge after the operating point
     -

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench takes the core's output noise density from ``.noise`` with the clock
low, weights it by the Gaussian window and refers it to the input through the
DC gain. The window fit below is the ``window``
bench at tt on the schematic core (``make plots-sim``), with the theory's
Gaussian drawn at the fitted peak and centre.

.. image:: plots/window_fit.png

The offset of the 40 samples at ss_hot and 0.1 V common mode, from the offset
row's own search (``make plots-sim``):

.. image:: plots/offset_histogram.png

Delay against overdrive
-----------------------

The strobe comes at a fixed point of the ramp, so the delay hardly depends on
the overdrive. From 300 mV down to 0.5 mV it grows by 0.06 ns at tt and
0.05 ns at ss_cold (``make delay-curve``, vcm 0.3 V, extracted). The model
follows within 1.7% at tt and 2.4% at ss_cold over the whole sweep. It is drawn without its noise,
because the transistors are silent in a transient.

.. image:: plots/delay_overdrive.png

Model
-----

``model/addquen_model.sv`` is a real-number SystemVerilog model of the whole
comparator. At each rising edge it adds the offset and a seeded Gaussian noise
sample to INP - INN. The core holds A_s v at the strobe, clipped at the core's
swing, with A_s = A_pre (gm_in/G) K_r K_s, K_r = sqrt(pi t_f/tau0) and
K_s = exp((t_b - 3 t_f/4)/tau0). OUT then moves after
t_0 + t_b + t_L + tau_L ln(V_L/(A_s v)), or after t_0 + t_b + t_L once A_s v
passes V_L.

The ``model`` bench takes every parameter from block simulations on the same
netlist at the same corner: the preamplifier and core gains from an AC run
with the clock low and the cross-coupled pair held off, t_0, t_b, t_f, tau0
and the swing from the core-timing run that the window bench uses, t_L,
tau_L and V_L from the latch's delay against CO - CON at STROBE on the
analog top (``benches/latch_delay.sp``: test currents into the core's own
nodes set the differential, and STROBE comes from the ramp), the offset
from the offset row's search, and the noise from the noise row's estimate. It
then compares the model's delay at 5 and 2 mV, and its A_s v at 2 mV, with
the delay row's deck on the same netlist, which also prints CO - CON where
STROBE rises.

The real G does not stop at -g0 when the ramp ends. By the strobe it reaches
-0.93 g0 at tt and runs on to -1.56 g0 at ss_cold, so a t_b read off the
strobe time would put K_s 13% high at tt and 27% low at ss_cold. We take t_b
as the straight ramp's t_b that gives the same growth, 3 t_f/4 plus the
integral of -G/g0 from the zero crossing of G to the strobe, and t_0 as the
strobe time less t_b. The strobe time, and with it the delay, stays where the
core-timing run puts it, and the model stops if t_b comes out below t_f.

These are the figures of the ``model`` bench at vcm 0.1 V (extracted) in the
CI run before the light-load range. The Noise row is the noise row's estimate
at vcm 0.3 V, which the ``model`` bench makes the same way, from the
clean-clone CI run of commit 342ea4d.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - A_pre
     - 3.51
     - 4.37
     - 3.55
     - 3.55
   * - gm_in/G
     - 1.03
     - 1.24
     - 1.00
     - 1.05
   * - t_f (ns)
     - 0.918
     - 0.628
     - 1.245
     - 0.748
   * - tau0 (ns)
     - 0.426
     - 0.485
     - 0.514
     - 0.357
   * - t_0, edge to the straight ramp's start (ns)
     - 0.545
     - 0.377
     - 0.629
     - 0.492
   * - t_b, straight ramp's start to STROBE (ns)
     - 1.048
     - 1.368
     - 1.353
     - 0.882
   * - A_s, gain to the strobe
     - 22.0
     - 69.6
     - 22.2
     - 23.5
   * - t_L (ns)
     - 0.361
     - 0.529
     - 0.547
     - 0.265
   * - tau_L (ns)
     - 0.019
     - 0.031
     - 0.036
     - 0.011
   * - V_L (mV)
     - 211
     - 156
     - 192
     - 194
   * - Core swing (mV)
     - 357
     - 393
     - 366
     - 290
   * - Noise, rms (mV)
     - 0.38
     - 0.30
     - 0.44
     - 0.34
   * - Model delay at 5 mV (ns)
     - 1.969
     - 2.274
     - 2.553
     - 1.645
   * - Transistor delay at 5 mV (ns)
     - 1.992
     - 2.319
     - 2.551
     - 1.679
   * - Model delay at 2 mV (ns)
     - 1.990
     - 2.285
     - 2.593
     - 1.657
   * - Transistor delay at 2 mV (ns)
     - 2.014
     - 2.335
     - 2.589
     - 1.693
   * - Model A_s v at +2 mV (mV)
     - 44.3
     - 139.5
     - 44.7
     - 47.4
   * - Transistor CO - CON at STROBE, +2 mV (mV)
     - 40.4
     - 133.1
     - 39.6
     - 44.7

The sense stage's own regeneration is fast (tau_L under 0.04 ns), and at
5 mV the core already hands it more than 100 mV at every corner, so most of
the delay is the time to the strobe plus t_L.

Test mode
---------

With TM high, the logic samples OUT on every falling clock edge and counts the
ones among 64 decisions. It then sends a frame on SDO, one bit per clock: a
start bit (1), then the 7-bit count, MSB first. The next counting window
starts on the clock after the last bit, so a frame repeats every 72 clocks
(1.44 us at 50 MHz). While the frame is sent, decisions are not counted, and
SDO is high only while a frame is sent. TM low clears every register at once
and holds SDO low.

To enter test mode, hold TM low over at least one falling edge of CLK, then
raise it. Counting the falling edges from the first one after TM rises, the
logic waits on the edges 1 and 2, counts the decisions of the edges 3 to 66,
and sends the first start bit on the edge 66. That first frame is right, and
so is every frame after it.

Without that sequence, with TM high from power-up, the registers start at
random values. The first frame may then hold a wrong count, be cut short or
hold one of its bits for up to three clocks, and it need not come 72 clocks
before the next. Every frame after it is right and 72 clocks from the one
before. The second frame's start bit is the first high bit on SDO after SDO
has stayed low for 64 clocks, counted after the first frame's first high
bit, and it comes by the 202nd falling edge with TM high. The ``logic`` bench
checks this for every start value of the control registers (release_sync,
sending, step), each once with ones and frame at random and once with frame
zero, on random decisions.

To read the offset, production test holds INP - INN at each DC level of a
sweep, in steps of 0.5 mV or finer, reads one frame at each, and takes the
input where the count crosses 32. With noise the count rises over about
2.5 mV at tt (below). The ``testmode`` bench does exactly this on the model
driving the logic in Icarus, with the offset that the transistor search finds
on each mismatch sample and the corner's timing, gains and noise.

.. image:: plots/testmode_count.png

The ``testmode_transistors`` bench reads the offset the same way on the whole
circuit, with the preamplifier and core extracted and the RTL running in
Icarus under ngspice's d_cosim. It enters test mode by the sequence above,
drops TM after seven counted decisions and raises it again, with the input
at the offset +-5 mV on every cycle through both changes, and then reads four
frames at -0.75, -0.25, +0.25 and +0.75 mV about the offset that the offset
row's search finds on that sample. Devices are silent in a transient, so the
deck adds a seeded Gaussian dither of 0.5 mV rms at the input, one value per
clock period changed between decisions, and the frames count fractions of 64
(5, 17, 42 and 59 ones with nominal devices at tt). The 50% point is
interpolated between the frames, and the bench prints the reading's own
resolution, the binomial spread of 64 decisions at 50% over the count's slope
there: 0.08 mV with nominal devices, 0.08 to 0.13 mV on the samples. With
nominal devices the 50% point lies 0.05 to 0.06 mV from the searched offset at
every corner, within the reading's resolution. On sample 1
it lies 0.49 mV (ss_hot) and 0.33 mV (ss_cold) below it, because the search
starts each step from an operating point with CLK low, and in continuous
clocking that sample trips lower (a three-cycle search on the same deck gives
-4.26 mV at ss_hot against -3.83 mV). Every frame came at its clock and every
clear decision was right.

The hardened logic has 124 cells (24 flip-flops) and 31 tap cells, 1320 um2
of cells with the taps, on a 57.6 by 57.6 um die (``signoff sim
signoff/addquen.toml flow``, from its final report and floorplan log).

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
     - 2551
   * - addquen_core
     - 627

.. image:: plots/layout_frontend.png

Light-load range
----------------

At light load the power controller slows its clock, and LL high lets the
comparator follow it with about an eighth of its supply current. The preamp's
tail and sinks fall by about 9 and its loads grow by 10 (nine res_high_po
units per side, shorted with LL low), so its gain holds. The bias lines that
set the ramp and strobe keep their voltage, because each of their legs and
diodes is eight identical fingers and seven of each switch off together. The
core, ramp, strobe and latch keep their 50 MHz timing. The core's input tail
keeps its full current, but only from the rising edge to the decision, and
the ramp starts about 5 ns after the edge so that the tail's kick on PO and
PON has settled. A done latch, set by the decision and cleared while CLK is
low, rests the ramp and holds STROBE until CLK falls, in both ranges, so each
clock gives exactly one decision.

LL may change while the clock runs, and the test-mode logic needs no reset.
Decisions are right from 1 us after a change. The bias lines take longer to
settle fully (over 2 us for PC after LL rises), which moves the decision
delay and the supply current for the first cycles only.

Figures with LL high are from ``signoff run signoff/addquen.toml`` (CI) at
5 MHz unless another clock is named, with the preamplifier and core
extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Where
   * - Wrong decisions, function pattern, vcm 0.1 and 0.5 V
     - 0
     - 0
     - every corner
   * - Wrong decisions at 1 MHz
     - 0
     - 0
     - tt, ss_hot
   * - OUT transitions in one clock period
     - at most 1
     - 1
     - every corner, both ranges
   * - Decision delay at 5 mV
     - 30 ns
     - 10.1 ns (ss_cold), 6.9 ns (tt)
     - worst corner
   * - Supply power at 5 MHz, 1.8 V, 27 C
     - 30 uW
     - 27.6 uW
     - tt
   * - Input offset, sigma of 40 samples, vcm 0.3 V
     - 6 mV
     - 5.42 mV (ss_cold), 4.16 mV (ss_hot)
     - ss_cold, ss_hot
   * - Yield at +-25 mV, 40 samples, vcm 0.3 V
     - 40 of 40
     - 40 of 40
     - ss_cold, ss_hot
   * - Wrong decisions from 1 us after LL turns over, either way
     - 0
     - 0, and no undecided cycle
     - every corner
   * - OUT held after a +-5 mV input reverses in the high half, 1 MHz
     - 0 changes
     - 0
     - every corner
   * - Model delay at 5 mV against the transistors
     - 15%
     - 0.46% at worst
     - each corner
   * - Test-mode offset at 5 MHz against the transistor offset, model with
       the logic
     - 1 mV
     - 0.08 mV
     - tt, ss_hot, 2 samples

.. image:: plots/power_clock.png

The plot shows the supply power against the clock rate in both ranges at tt
(``make power-curve``, schematic bias bank, ramp and latch, preamplifier and core extracted).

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
