# pirefsizer

pirefsizer sizes, lays out and proves a sub-microwatt voltage reference on SKY130, built on
the Kerns peaking current source with the substrate PNP, `res_xhigh_po` and 5 V MOS
devices, for supplies from 1.8 to 3.3 V and -40 to 85 C. It is a Tcl program run under
tclsh. It drives ngspice, xschem and Magic in batch and hands the block to `signoff`.
The block itself is described in `doc/vref.md`.

## On a fresh machine

```
make          # the main job on specs/vref.spec
make test     # the tcltest suite
```

`make signoff` then runs the sign-off on what `make` built. `.ci/run` does all three in CI
and prints the open items.

## Required tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcltest | the tool and its tests |
| ngspice | characterisation and the benches |
| xschem | schematic netlists |
| Magic | layout and GDS, with the kit's device generators |
| Python with KLayout's `klayout` module, named by `PYTHON_EXE` | centroids measured on the GDS |
| `signoff` | sign-off: DRC, LVS, extraction, the specification table, faults |
| a sky130 kit under `PDK_ROOT` | models, magicrc, xschemrc and device cells |

`signoff` is the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the open list,
`signoff/pending`, which names every row, cell, view and fault not met or not built yet.

## Flow

| Step | Command | Writes |
|---|---|---|
| characterise | `pirefsizer characterise SPEC` | `build/NAME/devices.tcl`: PNP IS ratio and VEB table, `res_xhigh_po` sheet, heads and TC, MOS VGS and VSG tables, trim switch Ron |
| size | `pirefsizer size SPEC` | `build/NAME/sizing.tcl`: I2 from `current_max`, the headroom of the gate stack at the lowest supply and the area estimate of every cell against the area row (each refused by name when it cannot be met), R1, the gain m·R3/R1, the trim range, LSB and segments, switch widths, the sink ratio, the core's devices and degeneration resistors; the trim window is placed on the gains of least TC in `designs/NAME/target_sim.tcl` and `target_card.tcl` where both exist, else on the equations |
| emit | `pirefsizer emit SPEC` | xschem schematics and netlists of `pnp_array`, `r_array`, `trim`, `startup`, `filter` and `core`, their symbols, and the hierarchical `vref` schematic that instantiates every cell and Q3 |
| check | `pirefsizer check SPEC` | the four invariants on the emitted schematic (the drawn mirror ratio, the peak bench, I2·R1 = VT at five corners and start-up from zero) and a fifth line, the simulated supply current at the sizing's worst corner (3.3 V, 27 C) against `current_max` and against the sizing's figure; exits non-zero when one fails |
| layout | `pirefsizer layout SPEC` | Magic cells and GDS of `pnp_array`, `r_array`, `trim`, `startup`, `filter` and `core`, and the top level `vref` that places them from their GDS with the filter's capacitor over `r_array`, centroid checks on the generators' placement, and `build/NAME/layout/centroids.md`: each matched group's centroid measured on the GDS from its devices' own regions (channels, resistor bodies, bipolar markers) and the distances between the compared groups |
| bench | `pirefsizer bench trim SPEC` | `build/NAME/trim_bench.md`: switch Ron against the LSB at ss_cold and fs_cold, and the sized Q3 law over temperature |
| bench | `pirefsizer bench rows SPEC ?--law sim\|card? ?--target sim\|card? ?--seeds FIRST-LAST\|LIST?` | `build/NAME/rows/report.md`: the TC, spread, supply current and line regulation rows on the emitted schematic at the five corners and over 61 mismatch samples (seeds 1 to 60 and 114), settling at the five corners and over the samples, each part calibrated once at 27 C and 1.8 V, the calibration against a sweep of every code, and the target in `target_sim.tcl`. With `--law card` the resistors follow the model card's temperature law, which this ngspice drops, emulated through the kit's sheet parameter (`build/NAME/rows_card/`); `--target` trims the parts to the other law's target; settling and the code sweep run under the simulator's law only |
| bench | `pirefsizer bench psrr SPEC` | `build/NAME/rows/psrr.md`: PSRR at 1 kHz at the five corners |
| bench | `pirefsizer bench loop SPEC` | `build/NAME/rows/loop.md`: the core's loop gain broken at PG by double injection at the five corners and both supplies, with DC gain, unity-gain frequency, phase margin and the poles at PG and CB |
| bench | `pirefsizer bench smallsignal SPEC` | `build/NAME/rows/smallsignal.md`: AC PSRR at 1 kHz against the transient bench, and output noise from 0.1 to 10 Hz with its largest devices, at the five corners; a DC temperature sweep at tt from the op, checked against settled transients at ten temperatures |
| calibrate | `pirefsizer calibrate SPEC VOLTS ?--law card\|sim? ?--meter-ohm OHMS?` | nothing: prints the trim code for one reading of VREF, in decimal and as TRIM5..TRIM0, from `build/NAME/sizing.tcl` and the target of the law (card unless given) in `designs/NAME/target_LAW.tcl` |
| study | `pirefsizer study core SPEC ?CANDIDATE ...?` | `build/NAME/study_core/report.md`, the core study's figures |
| study | `pirefsizer study startup SPEC` | `build/NAME/study_startup/report.md`, the start-up and filter study's figures |
| study | `pirefsizer study mismatch SPEC` | `build/NAME/study_mismatch/report.md`: the weight of a 1 mV gate or base offset on one device of each matched group on the TC after trim, at tt and ff_hot, each group's mismatch sigma from single devices under tt_mm at -40, 27 and 85 C, and their shares of the TC and of the loop's constant error (`make study-mismatch`, about 25 minutes on eight cores, not part of CI; its record is `doc/mismatch_budget.md`) |

`pirefsizer calibrate` takes one reading of VREF at the middle code (TRIM5..TRIM0 = 100000)
at 27 C and 1.8 V, read through a buffer, or corrected with `--meter-ohm` for the meter's
input resistance, since VREF has about 9.3 MOhm of output resistance (R3 and Q3's VT/I3): a
10 MOhm meter reads it 48 % low, a 1 GOhm one 0.9 % low, some five codes. It prints the code
whose predicted VREF lies nearest the target, and fails when the target needs a code past
either end of the range. The law is card unless given, since silicon follows the model
card's resistor law. `make laws` writes `designs/NAME/target_card.tcl` and `make rows`
`target_sim.tcl`, the least-TC targets of the nominal schematic under each law.

`make laws` runs the TC, spread and line rows under both laws over seeds 1 to 30, and
crossed (a card-law part trimmed to the simulator's target and the reverse), copies the
figures to `doc/vref_rows_sim_figures.md`, `doc/vref_rows_card_figures.md`,
`doc/vref_rows_card_sim_target_figures.md` and `doc/vref_rows_sim_card_target_figures.md`,
and the card-law target to `designs/NAME/target_card.tcl`. It is not part of CI either.

`make rows` runs these schematic-level row benches, the PSRR bench, the loop-gain bench and
the small-signal benches (about 340 ngspice runs; on 2026-12-23 it took 59 minutes on
eight cores that `make laws` shared, and alone some 35, of which the DC temperature sweep
of the small-signal bench takes about 9 on one core) and copies their figures to
`doc/vref_rows_figures.md`, `doc/vref_psrr_figures.md`, `doc/vref_loop_figures.md` and
`doc/vref_smallsignal_figures.md`; it is not part of `make` or CI, since its 61 samples
alone take longer than CI allows on two cores. `make loop` and `make smallsignal` run one
bench each.
`make study-startup` runs the start-up and filter study (31 ngspice runs, some ten
seconds) and copies its figures to `doc/startup_study_figures.md`; its record is
`doc/startup_study.md`. `make study-core` runs the core study (about 210 ngspice runs for
its four candidates, some twelve minutes on eight cores) and copies its figures to
`doc/core_study_figures.md`. It is not part of `make` or
CI, but its measurement code is in the test suite. The decision it supports is in
`doc/core_study.md`.

`make` runs characterise, size, emit, check, layout and bench in that order; each step reads
only what the step before it wrote, except that the sizing also reads the committed target
files, so a `make rows` or `make laws` that moves a gain of least TC can move the trim
window of the next `make`. A bench target (`make rows` and the others) makes its inputs first. Characterisation reuses `devices.tcl` while the spec,
the text of every bench deck it writes and the contents of every file the kit library
reads are all unchanged; any change to one of them reruns every bench. `make views` copies the generated schematics and
netlists into `designs/vref/`, where they are committed, and the trim bench figures into
`doc/trim_bench_figures.md`. The sign-off compares the committed views with a fresh build.
The sizing and its reasons are in `doc/sizing.md`.

## Spec file

A spec file holds one key and one value a line, and is read as data. Every key is
required, and a value outside its range stops the tool with a line naming the key. The
file's name without `.spec` names the design: its build folder `build/NAME/` and its
records in `designs/NAME/`. So several specs of one block (`block` names the cells and
the limits table `signoff/BLOCK.limits.toml`) keep their builds apart. The default
`specs/vref.spec` builds into `build/vref/`.
Numbers are decimal (`300e-9`, `1.8`) and integers are decimal without leading zeros;
NaN, Inf, hexadecimal and octal values are refused.

| Key | Value | Range |
|---|---|---|
| block | block name | lower case, digits and underscores |
| kit | kit installed under `PDK_ROOT` with the combined sky130 model library | `sky130A` here |
| current_max | supply current budget (A), which sets I2 and with it every resistor | 10e-9 to 1e-6; with today's core the sizing serves about 220 to 590 nA and refuses the rest by name (`doc/sizing.md`, "Supply budget") |
| vdd | supply range (V), low end first | 1.6 to 5.5, the 5 V devices' limit |
| temperature | temperature range (C), low end first | -55 to 125 |
| trim_bits | bits of the R3 trim code | 1 to 8 |
| emitter_ratio | K, emitter units of Q1 per unit of Q2 | 2 only: the core's sink takes (1 - K/e) of I2 out of Q1's emitter, so K must stay below e |

## Layout of the repository

| Path | Holds |
|---|---|
| `bin/pirefsizer` | entry point |
| `lib/pirefsizer/flow/` | the flow steps: spec, characterisation, sizing, layout driver, checks, measures, resistor law, calibration, the ngspice runner |
| `lib/pirefsizer/cells/` | one folder per cell, with its netlist and schematic writer and, where it is drawn, its Magic generator (`magic.tcl`); `cell.tcl` holds what the cells' writers share and `shapes.tcl` the drawing helpers their generators import |
| `lib/pirefsizer/benches/` | the row, trim, PSRR, loop-gain and small-signal benches |
| `lib/pirefsizer/studies/` | the core and start-up studies |
| `specs/` | spec files |
| `designs/vref/` | committed views, each written by the tool |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `study/` | study decks; `study/core/` holds the candidate cores, each a netlist and a description read as data |
| `tests/` | tcltest suite; `cases/` holds inputs written here, `misses` the failing cases kept in, `faults/` the patches that the sign-off plants in a copy of the project |
| `doc/` | block description and the design review table |
