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

RESULTS_TABLE

## Commands

`make sim` runs the whole-circuit function bench at typical and writes
`doc/plots/function_tt.png` (INP-INN, CLK and OUT over the first ten cycles).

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
