# Addquen

Addquen is a clocked error comparator for the hysteretic and PFM loop of a SKY130
power-management chip. On every rising edge of its 50 MHz clock it decides the sign
of INP - INN, where INP is the divided output and INN the reference, both near
ground (common mode 0.1 to 0.5 V). It works from 1.6 to 1.98 V and from -40 to
125 C. A test mode will count the ones among 64 decisions and shift the count out,
so production test can read the offset with no analog probe.

The decision comes from slope-controlled regeneration of a first-order core. A
PMOS-input preamplifier lifts the ground-referred input to a common mode near the
supply. The core is a resistively loaded node pair whose cross-coupled pair sits on
a tail current that ramps up after the clock edge, so its net conductance falls
linearly from +G to -G. The core integrates its input over a Gaussian window and
then amplifies exponentially. A replica of the ramp fires STROBE near the end of
the ramp, and a strobed sense stage sets an SR latch, which holds the decision
until the next edge.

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

All figures are from the schematic (no block is drawn yet). Rows come from CI
(`make test`, that is `signoff run signoff/addquen.toml`). Worst over the corners
that the row names, with its place in parentheses.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_typical, wrong decisions of 66 | 0 | 0 (tt, vcm 0.1 and 0.5) | met |
| function, wrong decisions of 66 | 0 | 0 (all four corners) | met |
| delay, 5 mV overdrive | 3 ns | 2.40 ns (ss_cold) | met on the schematic, extracted not yet run |
| offset_sigma, 40 samples | 6 mV | 3.97 mV (ss_hot, vcm 0.1) | met |
| yield, 40 samples at +-25 mV | 0 wrong | 0 (ss_cold, ss_hot) | met |
| window, sigma error | 25% | 16.0% (tt) | met |
| power | 300 uW | 289 uW (tt) | met |
| noise (stretch), estimate from .noise | 0.6 mV | 0.66 mV (ss_hot), 0.60 mV (tt) | missed |
| delay_2mv (stretch) | 1.5 ns | 2.40 ns (ss_cold), 1.86 ns (tt) | missed |
| model_delay, testmode_offset, logic and flow rows | | | not built, in `signoff/pending` |

The block benches of the design review (`make review`) give, at tt unless named:
preamplifier gain 3.4 (4.3 at ss_cold) with its output pole at 0.54 GHz
(0.46 GHz at ss_hot), ramp t_f 0.93 ns with t_b/t_f 1.14 (2.07 at ss_cold), and a
latch that never lets Q and QB fall together. `doc/design_review.rst` lists each
finding with its figure, and `signoff/pending` every open item.

CI took 168 s on 8 cores (wall time printed by `.ci/run` on a clean clone), of
which the sign-off run took 166 s.

## Commands

`make sim` runs the whole-circuit function bench at typical and writes
`doc/plots/function_tt.png` (INP-INN, CLK and OUT over the first ten cycles).
The committed plot was made that way, by `benches/plot_function.py`.

`make test` is what CI runs (`.ci/run`): the pytest cases of our measurements,
then `signoff run` on each configuration in `signoff/`, then the open items of
`signoff/pending`. `make review` runs the block benches of the design review.

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
NumPy, SciPy, matplotlib and pytest, and `signoff`, the sign-off tool. `signoff`
judges every row of the specification at every corner from our benches. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in `signoff/pending`, and the IP is not signed off while it is.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the analog top `addquen.spice` |
| `benches/` | ngspice decks and Python command benches |
| `addquen/` | Python measurements used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | Design review, failures, attempts, datasheet and plots |
