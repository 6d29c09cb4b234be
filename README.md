# Addquen

Addquen is a clocked error comparator for the hysteretic and PFM loop of a SKY130
power-management chip. On every rising edge of its 50 MHz clock it decides the sign
of INP - INN, where INP is the divided output and INN the reference, both near
ground (common mode 0.1 to 0.5 V). It works from 1.6 to 1.98 V and from -40 to
125 C. In test mode it counts the ones among 64 decisions and shifts the count out
on SDO, so production test can read the offset with no analog probe.

The decision comes from slope-controlled regeneration of a first-order core. A
PMOS-input preamplifier lifts the ground-referred input to a common mode near the
supply. The core is a resistively loaded node pair whose cross-coupled pair sits on
a tail current that ramps up after the clock edge, so its net conductance falls
linearly from +G to -G. The core integrates its input over a Gaussian window and
then amplifies exponentially. A replica tail on the same ramp fires STROBE once
its current passes a set share of the full tail, and a strobed sense stage sets
an SR latch, which holds the decision until the next edge.

```
 INP ─┐   ┌─────────┐ PO,PON ┌─────────┐ CO,CON ┌──────────┐
      ├──►│ preamp  ├───────►│  core   ├───────►│  latch   ├──► OUT
 INN ─┘   └────▲────┘        └──▲───▲──┘        └────▲─────┘
               │ bias lines     │   │ TAILG          │ STROBE
          ┌────┴────────────────┴┐ ┌┴─────────────────┴┐
 IREF ───►│ bias (mirror bank)   ├►│ ramp (starved inv, │◄── CLK
          └──────────────────────┘ │ MIM, replica trip) │
                                   └────────────────────┘
```

## Results

Rows come from CI (`make test`, which runs `signoff run` on `signoff/addquen.toml`
and `signoff/frontend.toml`). The preamplifier and core are simulated from their
extracted layout, and the bias bank, ramp and latch from their schematic
(signoff labels such mixed runs "on the schematic"). Worst over the corners that
the row names, with its place in parentheses.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_typical, wrong decisions of 66 | 0 | 0 (tt, vcm 0.1 and 0.5) | met, extracted |
| function, wrong decisions of 66 | 0 | 0 (all four corners) | met, extracted |
| delay, 5 mV overdrive | 3 ns | 2.55 ns (ss_hot), 1.99 ns (tt) | met, extracted |
| offset_sigma, 40 samples | 6 mV | 4.47 mV (ss_hot, vcm 0.1) | met, extracted |
| yield, 40 samples at +-25 mV | 0 wrong | 0 (ss_cold, ss_hot) | met, extracted |
| window, sigma error | 25% | 20.0% (tt), tau0 0.24 ns | met, schematic core |
| power | 300 uW | 228 uW (tt) | met, extracted |
| model_delay, model against transistors at 5 mV | 15% | 2.00% (ff_cold), 1.16% (tt) | met, model and extracted |
| testmode_offset, 5 samples per corner | 1 mV | 0.14 mV (ss_hot), 0.09 mV (tt) | met, model and logic |
| testmode_transistors, nominal devices | 1 mV | 0.06 mV (ss_hot), 0.05 mV (other corners), resolution 0.08 mV | met, extracted with the logic |
| testmode_transistors_samples, 2 samples | 1 mV | 0.49 mV (ss_hot, sample 1), 0.33 mV (ss_cold, sample 1), resolution 0.08 to 0.13 mV | met, extracted with the logic |
| testmode_frames and testmode_frames_samples | 0 | 0 (all corners, and both samples at ss_cold and ss_hot) | met, extracted with the logic |
| logic_bench, failures | 0 | 0 (3790 frames) | met, Icarus |
| logic_reset, unknown outputs | 0 | 0 | met, Icarus |
| flow_violations | 0 | 0 | met, sky130hd |
| flow_setup_slack, slow and fast, 5% derate | at least 0 | 4.67 ns (slow) | met, sky130hd |
| flow_hold_slack, slow and fast, 5% derate | at least 0 | 0.125 ns (fast) | met, sky130hd |
| noise (stretch), estimate from .noise | 0.6 mV | 0.44 mV (ss_hot), 0.38 mV (tt) | met, extracted |
| delay_2mv (stretch) | 1.5 ns | 2.56 ns (ss_hot), 2.00 ns (tt) | missed, extracted |
| logic_reset_registers (own row), unknown registers | 0 | 0 | met, Icarus |
| window_extracted (own row) | 25% | 18.3% (tt), tau0 0.43 ns | met, extracted |
| model_delay_2mv (own row) | 15% | 2.13% (ss_cold), 1.17% (tt) | met, model and extracted |
| model_strobe_2mv (own row), A_s v against CO - CON at STROBE | 25% | 13.3% (ss_hot), 9.5% (tt) | met, model and extracted |
| preamp_gain (own row, `signoff/frontend.toml`) | at least 3.0 | 3.44 (tt), 3.46 (ff_cold) | met, extracted |
| drawn preamplifier and core | DRC and LVS clean | 0 errors in Magic and KLayout, LVS match | met |

The light-load range (LL high, 5 MHz unless named) has rows of its own, from
the CI run of commit e02fd5a (preamplifier and core extracted):

| Row | Limit | LL low (50 MHz) | LL high | Status |
|---|---|---|---|---|
| function / ll_function, wrong decisions | 0 | 0 (all corners) | 0 (all corners, vcm 0.1 and 0.5) | met |
| ll_function_1mhz, wrong decisions at 1 MHz | 0 | | 0 (tt, ss_hot) | met |
| decisions_per_cycle / ll_decisions_per_cycle, OUT transitions per period | 1 | 1 (all corners) | 1 (all corners) | met |
| delay / ll_delay, 5 mV | 3 ns / 30 ns | 2.53 ns (ss_hot) | 10.1 ns (ss_cold), 6.9 ns (tt) | met |
| power / ll_power, tt | 300 uW / 30 uW | 228 uW | 27.6 uW | met |
| offset_sigma / ll_offset_sigma, 40 samples | 6 mV | 4.13 mV (ss_hot, vcm 0.1) | 5.42 mV (ss_cold, vcm 0.3) | met |
| yield / ll_yield, 40 samples at +-25 mV | 0 wrong | 0 | 0 (ss_cold, ss_hot) | met |
| ll_mode_change, wrong decisions from 1 us after LL turns over | 0 | | 0 (all corners, both ways), no undecided cycle | met |
| ll_reverse, OUT changes after a +-5 mV reversal in the high half, 1 MHz | 0 | | 0 (all corners) | met |
| ll_strobe_per_cycle, STROBE rises per high half, 1 MHz | 1 | | 1 (all corners) | met |
| model_delay / ll_model_delay | 15% | 0.36% (tt) | 0.46% at worst | met, model |
| testmode_offset / ll_testmode_offset | 1 mV | 0.09 mV (tt) | 0.08 mV (tt, ss_hot, 2 samples) | met, model and logic |

The two offset searches of the design review (DR-7) agree
within 0.042 mV at 50 MHz and 0.033 mV with LL high, three samples at ss_hot
on the extraction (`make review-offset`, `make review-offset-ll`).

Five planted faults are caught: the ramp capacitor entered with a wrong digit
and the latch's output pull-up with a wrong decimal place (both fail the
delay row), a drain strap left open in the layout (fails LVS), and in the
test-mode logic a count of ones that wraps at 63 and a release that TM low
does not clear (both fail the logic bench).

The test-mode rows on transistors run the analog top (preamplifier and core
extracted) with `rtl/addquen_testmode.sv` in Icarus under ngspice's d_cosim
(`testmode_transistors`). Each run first finds the sample's offset with the
offset row's one-edge search, then enters test mode with TM low over a falling
clock edge, drops TM after seven counted decisions and raises it again, and
reads four frames at -0.75, -0.25, +0.25 and +0.75 mV about that offset from
SDO. Transient devices are silent, so the deck adds a seeded Gaussian dither of
0.5 mV rms at the input, one value per clock period, and the frames count
fractions of 64 as production test would see them (5, 17, 42 and 59 ones with
nominal devices at tt). The bench prints the reading's own resolution beside
its error: the binomial spread of 64 decisions at the 50% point over the
count's slope there, 0.08 mV with nominal devices. On sample 1 the count's
50% point sits 0.49 mV (ss_hot) and 0.33 mV (ss_cold) below the one-edge
search's offset, which is the difference between that search and continuous
clocking (DR-7). Each run takes about 2.1 core-minutes, and the 8 runs about
17.

The schematic alone gives 2.51 ns for the delay row and 2.53 ns at 2 mV
(ss_hot), so drawing the two blocks costs about 0.04 ns. The datasheet gives
the area of the drawn blocks under Area.

The block benches of the design review (`make review`) give, at tt unless
named and extracted: preamplifier gain 3.4 (4.2 at ss_cold) with its output
pole at 0.37 GHz (0.30 GHz at ss_hot), ramp t_f 0.92 ns with t_b/t_f 1.20
(1.94 at ss_cold), and a latch that never lets Q and QB fall together. The
ramp bench reads the first clock edge after the operating point, as the model
and window benches do. Each block draws, on its own supply: bias 10.4 uA,
preamplifier 63.5, core 31.8, ramp and strobe 21.8, latch 5.3
(`power_blocks`). `doc/design_review.rst` lists each finding with its figure,
`doc/crossings.rst` the corner crossings, and `signoff/pending` every open
item.

Every fixture that a command bench needs is a plain deck in `benches/` that
includes the analog top (`spice/addquen.spice`) with the shared drive
(`benches/drive.inc`), and the command runs it through signoff's header and
netlist with its parameters set by `.param`: the core timing and its
conductance sweep (`core_timing.sp`, `core_sweep.sp`), the window sweep, the
gains, the noise and the latch delay (`latch_delay.sp`, with CO - CON set by
test currents into the core's own nodes and STROBE from the ramp). Values that
the design sets are read by simulation, for example the core's load from a
second core instance with its gates grounded (`benches/core_load.inc`). Four
of them run alone too, as `signoff sim signoff/addquen.toml NAME` with NAME
core_timing, core_sweep, gains or latch_delay. `benches/power_blocks.sp` is
the one deck that wires the five blocks itself, because it gives each block a
supply of its own, which ngspice can't read inside an instance.

Before the light-load range, CI took 533 s on 8 cores (wall time printed by
`.ci/run` on a clean clone) and 62 core-minutes of user time, of which the rows
of `signoff/addquen.toml` took 486 s and its planted faults 24 s. With the
light-load rows, the rows of `signoff/addquen.toml` took 2204 s of wall time
in a clean-clone run that shared the machine with other simulations, so that
figure is high. The cost of each light-load bench on its own is not recorded
yet. The model bench takes about a core-minute
at each corner (the latch delay deck 17 s of it), and the window bench half a
minute. Both configurations end with `SIGNOFF PASS`. `signoff/pending` lists
what stays open, each item with its reason: the stretch row delay_2mv, four
targets of the design review and two points of the corner crossings that are
not rows of the specification. Attempts on DR-2, DR-6 and the hot
preamplifier gain are recorded in `doc/attempts/`, and the three light-load
items have none yet.

## Commands

`make sim` runs the whole-circuit function bench at typical and writes
`doc/plots/function_tt.png` (INP-INN, CLK and OUT over the first ten cycles).
The committed plot was made that way, by `benches/plot_function.py`. Like every
target that simulates through `signoff/addquen.toml`, it first draws the
preamplifier and core into `build/gds/`, because the configuration simulates
them from their extraction.

`make test` is what CI runs (`.ci/run`): the pytest cases of our measurements,
then `make layout`, then `signoff run` on each configuration in `signoff/`, then
the open items of `signoff/pending`. `make layout` draws the preamplifier and
core into `build/gds/` with `layout/frontend.py`, and
`$PYTHON_EXE layout/plot_frontend.py` renders `doc/plots/layout_frontend.png`.

The model, logic and flow rows run in CI like every other row, and each part
also has a target of its own. `make logic` runs the logic bench and the reset
test once, and `make flow` takes `rtl/addquen_testmode.sv` through the stock OpenROAD flow on
sky130hd (`flow/run.sh`, outputs in `build/flow`). `make delay-curve` sweeps
the overdrive from 0.5 to 300 mV on the model and the transistors at tt and
ss_cold and draws `doc/plots/delay_overdrive.png`. `make plots-sim` draws the
window fit and the offset histogram, and `make plots-testmode` the test-mode
count against input. Each committed plot was made by its target.

`make review` runs the block benches of the design review, and
`make review-offset-range` shows the offset search failing on an input beyond
its range. `make review-offset-ll` compares the two offset searches with LL
high, and `make review-bias-lines` prints each bias line's shift and ripple
under the clock in both ranges. `make power-curve` draws
`doc/plots/power_clock.png`, power against clock rate in both ranges at tt,
and `make crossings-ll` runs the function and delay benches at the crossings
with LL high. `make crossings` runs each block's shortest bench and the function
and delay benches once at the corner crossings of `benches/crossings.toml`,
outside CI, and `doc/crossings.rst` records that run.

## Tools

The project needs ngspice, Magic, netgen and KLayout, Icarus Verilog 13,
Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` (for the layout
script), Python 3 with NumPy, SciPy, matplotlib and pytest, and `signoff`, the
sign-off tool. `signoff` judges every row of the specification at every corner
from our benches, and checks the drawn blocks' DRC and LVS. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`, and the IP is not signed off while it is.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the analog top `addquen.spice` |
| `layout/` | The klayout.db script that draws the preamplifier and core, and its plot |
| `model/` | The real-number SystemVerilog model of the comparator |
| `rtl/`, `tb/` | The test-mode logic, and the Icarus testbenches of the logic and the model |
| `flow/` | The OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks, the fixture decks that command benches run, and the Python command benches, each with its own reader where only it needs one |
| `addquen/` | Python measurements used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design review, failures, attempts, datasheet and plots |
