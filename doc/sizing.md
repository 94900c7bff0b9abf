# Sizing of the resistors and the trim

R1 and R3 are built from one unit of `res_xhigh_po`, 0.69 um wide and 9.18 um long
(28.96 kΩ at 27 C), so that their ratio is set by counts. R1 is 19 units (550.2 kΩ). R3
is 276 fixed units and six binary segments of 1 to 32 units at Q3's end, each shorted by
an `nfet_g5v0d10v5` switch in its own isolated p-well. One unit is the LSB, 0.335 % of
the gain m·R3/R1, which the code moves from 21.8 to 26.8. The window is placed on the
gains of least TC that the rows bench finds on the schematic (24.62 under the simulator's
law and 24.01 under the card's). The trim has six bits, one more than the first spec file
named.

Every figure below was made by `make` (characterise, size, emit, layout and bench) on
2026-12-23 from `specs/vref.spec`, on the changed core with I2 at 47 nA, unless a line
names another run. The sizing writes `build/vref/sizing.tcl`, and
`pirefsizer size specs/vref.spec` rewrites it with the same content. The bench figures are
generated into *Trim bench figures* (`doc/trim_bench_figures.md`).

## Device data

`pirefsizer characterise` runs every bench on the kit's combined library and writes the
tables into `build/vref/devices.tcl`. The sizing reads only that file.

| Figure | Bench | tt | low resistance (`ll`) | high resistance (`hh`) |
|---|---|---|---|---|
| sheet resistance (Ω/sq) | 0.69, 1.41 and 2.85 um wide, 5 to 640 um long, fitted | 2000.0 | 1700.0 | 2300.0 |
| width loss (um) | same fit | 0.056 | 0.056 | 0.056 |
| head at 1.41 um (Ω, 27 C) | intercept of the length fit | 68.0 | 59.5 | 76.5 |
| unit of 0.69 x 9.18 um (Ω, 27 C) | the length fit at 0.69 um | 28956 | 24617 | 33295 |
| TC1 fitted on the simulator (/K) | -40 to 85 C in 5 C steps | -1.2e-9 | 1.9e-10 | 5.9e-10 |
| TC1 of the model card, at 27 C (/K) | read from the kit's resistor card | -2.471e-3 | -2.320e-3 | -2.623e-3 |

A drawn 1.41 x 100 um resistor reads 147759.1 Ω at tt and 27 C, against 147759.2 Ω by
hand from length over effective width times the sheet resistance plus two heads.

The fitted TC1 disagrees with the model card at every corner. This ngspice applies no
temperature coefficient to the card's behavioural body (finding 21 of the design review),
so every simulated resistor is flat in temperature and every simulated current is purely
PTAT. The sign-off simulates with the same ngspice, so it judges the flat law. Silicon
follows the card. The sizing therefore works with both laws and the trim covers both (see
"Trim range"). The disagreement stays on the open list until the simulator applies the
card's coefficient.

The MOS tables hold VGS of the `nfet_g5v0d10v5` unit (3/16) and VSG of the
`pfet_g5v0d10v5` unit (40/5) from 1 nA to 10 uA at the five corners and -40, 27 and 85 C.
At 50 nA, tt and 27 C (a table point, not the 47 nA of the design) they read 0.8267 V and
0.9107 V. The switch table holds Ron of a 10/0.5 `nfet_g5v0d10v5` with its body on its
source, at gate voltages of 1.8 and 3.3 V, channel voltages from 0.3 to 1.3 V, the five
corners and -40, 27 and 85 C. Its hand check (3.3 V gate, 0.3 V channel, tt, 27 C) reads
225.0 Ω against 286.7 Ω from the square law with the threshold and k' taken from the VGS
table.

## Supply budget

I2 is taken from the spec's `current_max`, and every resistor follows from I2. The supply
draws one PMOS unit current (I2/4) for each unit of the legs and bias units (4 + 4 + 6 +
1 + 2 + 1 = 18) and once more for the tail's 2 units, which return through the loads, so
20 unit currents or 5·I2 in all. The supply current row is judged at 3.3 V and 27 C, and
the corner that raises it most is the one with the low-resistance section (`ff_hot`),
where every current scales with R1 at tt over R1 at that section, 1.1764 from the
characterisation (2000 over 1700 Ω/sq, the heads included). The peak factor x = 1.0104
(see "R1") raises I2 above VT/R1 by the same route. The sizing takes

  I2 = current_max · (1 - 0.05) / (5 · x · 1.1764),

rounded down to two figures. The 5 % margin covers what the figure leaves out: the NPN
pair's base currents and the leakage at ff (1.1 % at the default budget, below) and the
spread over mismatch. For 300 nA this gives 47.95 nA, taken as 47 nA, so the default
design is the one the rows were run on. By hand, 300 nA x 0.95 over 5 x 1.0104 x 2000/1700
is 47.95 nA, and the sizing's figure for the worst corner at 47 nA is 279.3 nA (test
`budget-2.1`).

`pirefsizer check` simulates the emitted block at the sizing's worst corner (`ff_hot`'s
models, 27 C, 3.3 V, mid code) and fails when the current exceeds `current_max` or lies
more than 10 % from the sizing's figure. On the default spec it reads 282.4 nA against the
figure's 279.3 nA (+1.1 %, `make` of 2026-12-23), and `make rows` read 282.3 nA at `ff_hot`.

RB holds VB: it is sized for 94 mV from MPV's unit current alone (8.00 MΩ at 11.75 nA);
Q1's and Q2's base currents, which also scale with I2, add about as much. The start-up's
RSU stays at 2 MΩ, since it sets the kick from PG and not a bias.

### Headroom

A larger budget raises the PMOS VSG and lowers PG, which takes headroom from the NPN pair
(QA under PG and QB under CB). The core study's `raised_fast` run at 47 nA found their
least headroom at 1.8 V at sf_cold and -40 C, 0.295 V and 0.442 V. The sizing moves these
by the rise of the PMOS unit's VSG from 11.75 nA to the new unit current in the
characterised table, at that corner and temperature, and by the spec's lowest supply less
1.8 V, and refuses a budget that leaves less than 0.1 V, naming `current_max`. The other
devices keep more than 0.7 V, except the tail MNT (0.110 V at fs_cold) and MP3 (0.238 V
at 85 C), whose headroom follows TL = VB + VEB2 - VBE(QA) and VDD - 0.25 V - Vref and does
not move with the current to first order. Within the served range below, QA keeps 0.27 V
or more at 1.8 V, so the refusal for headroom takes a lower supply: at the default budget a
spec whose supply starts at 1.6 V leaves QA 0.095 V and is refused (test `budget-5.6`).

### Area estimate

The sizing estimates each cell's area and the total against the area row of the limits
table, and refuses a budget whose total exceeds it, naming `current_max`. The device area
of a cell is the sum of the kit generators' boxes as Magic draws them without guard rings
(a 5 V pfet L + 0.94 by W + 0.81 um, an nfet L + 0.58 by W + 0.57, the npn 8.62 um square)
and of the resistor strips at their width plus r_array's 0.21 um gap and 4.16 um longer
than the body (two 2.16 um heads, less the 0.08 um the kit draws the body short at each
end), in pieces of at most 60 um in the core. The estimate divides the device area
by the fill that each generator reaches as drawn: 0.87 for `r_array` (4298 um² of units
in 4907.5 um²) and 0.66 for the core. The core reaches 0.70 at the default budget (14822
um² of devices in 21184 um²) but only 0.665 at 210 nA (17731 um² in 26658 um², a scratch
build of 2026-12-23), where its longer resistor row leaves the space above the loads
empty, so the lower fill is taken. The core drawn before its dense redraw reached 0.28. `pnp_array`, `trim` and `startup` hold devices the budget
does not move and count at their drawn area (the trim switches narrow as the budget falls,
so below the default budget this is an upper bound). The 22 x 22 um filter sits over the
resistor arrays and adds nothing, and the top level adds the plan's 3000 um². Every area
is from `signoff run` of 2026-12-23.

| Cell | Device area (um²) | Fill | Estimate, default budget (um²) |
|---|---|---|---|
| `core` | 14822 | 0.66 | 22458 |
| `r_array` | 4298 | 0.87 | 4940 |
| `trim`, `pnp_array`, `startup` | | drawn | 1876, 1459, 1174 |
| filter | | over `r_array` | 0 |
| top level | | | 3000 |
| total | | | 34907 against 40000 |

### Budgets the core serves

The resistors' area grows as the budget falls, and the R1 unit shortens as it rises, until
it passes the shortest unit the array generator draws (5 um). Sized from the committed
characterisation table on 2026-12-23 (scratch runs of `pirefsizer size` with the default
spec's target files):

| current_max (nA) | I2 (nA) | R1 (kΩ) | unit length (um) | area estimate (um²) | outcome |
|---|---|---|---|---|---|
| 150 | 23 | | | 49304 | refused: area |
| 200 | 31 | | | 42032 | refused: area |
| 215 | 34 | | | 40181 | refused: area |
| 220 | 35 | 739.0 | 12.33 | 39633 | sized |
| 260 | 41 | 630.8 | 10.53 | 36918 | sized |
| 300 | 47 | 550.2 | 9.18 | 34907 | sized (default) |
| 400 | 63 | 410.5 | 6.85 | 31382 | sized |
| 550 | 87 | 297.2 | 5.24 | 28481 | sized |
| 600 | 95 | | 4.80 | | refused: R1 unit shorter than 5 um |

So with today's core the area row lets the budget fall by about a quarter. The core
generator draws every budget of this range clean in DRC, LVS and extraction (scratch
builds of 2026-12-23 at 260, 300, 400, 450 and 500 nA from the sizing, and at 210 and
550 nA with the default's resistors scaled), from 21103 to 26658 um².

The second spec of the tests, `tests/cases/sizing/low_budget.spec`, asks for 220 nA.
Without target files of its own its window sits on the equations, so R1 takes 20 units of
11.71 um (739.1 kΩ) and I2 is 35 nA. On 2026-12-23 it was characterised, sized, emitted,
checked and laid out once. `pirefsizer check` passed the four invariants and read 210.6 nA
at `ff_hot`, 27 C and 3.3 V against its 220 nA budget and the sizing's 208.0 nA (+1.3 %).
Its cells were drawn at 25798 um² (core, estimate 26017), 5803 um² (`r_array`, estimate
5994) and 1733 um² (`trim`), 38967 um² with the other cells and the 3000 um² allowance.
The sign-off was not run on it, and neither were its rows (TC, settling and the rest).

## R1

R1 comes from the peaking condition I2·R1 = VT at 27 C, and 25.865 mV over 47 nA is
550.3 kΩ. By hand, 25.85 mV over 47 nA is 550.0 kΩ (the plan's 517 kΩ was for 50 nA).
The drawn 19 units give 550.2 kΩ.

The emitter-form IS ratio of one to two units is 2.0210 at tt and 27 C, not 2. At the peak
this puts I2·R1 at x·VT with x = 1 + ln(2.0210/2) = 1.0104. The sizing carries x in the
output current, I3 = m·x·VT/R1.

## Gain

With m = 1.5 (the output leg of 6 units against 4), the output is

  Vref(T) = VEB3(I3(T), T) + G·x·VT(T),  I3(T) = m·x·VT(T)/R1(T),  G = m·R3/R1.

VEB3 is interpolated from the PNP table of one unit. R1(T) follows either law. The gain of
least box TC from -40 to 85 C:

| Resistor law | G | box TC of the ideal branch (ppm/C) | Vref at 27 C (V) | first-order hand figure |
|---|---|---|---|---|
| simulated (flat) | 23.568 | 17.4 | 1.2264 | 23.671 |
| model card | 22.847 | 12.0 | 1.2075 | 22.927 |

The hand figure cancels the slope of VEB3 at 27 C with the PTAT slope and leaves out the
curvature. With m = 1.5 the equations give R3/R1 = 15.71 for the least TC under the
simulated law and 15.23 under the card's, whose resistor TC enters through I3(T). On the
emitted schematic the rows bench finds the least TC of the nominal part at a gain of
24.618 (R3/R1 = 16.41) under the simulated law and 24.007 (16.00) under the card's, which
it emulates (*vref*, "Resistor laws and the trim target"): the equations lie 4.3 % and
4.8 % below the benches. The bench figures come from the target files that the rows bench
writes (`designs/vref/target_sim.tcl` and `target_card.tcl`), and the sizing places the
trim window on them (see "Trim range and LSB"). The raised-base core of the core study, run at 50 nA, reached its least TC at
a gain of 24.2 (R3 of 8.34 MΩ over 517 kΩ), 2.7 % above the simulated-law figure here,
because its loop does not hold I2·R1 at exactly x·VT and its legs are not ideal. The trim
covers that as well.

## Trim range and LSB

The calibration picks the code at 27 C and 1.8 V that brings Vref nearest the target, the
Vref of least box TC. The range must reach, for both laws, the gain that meets the target
at each of the five locked corners (their resistor corner moves I3 and so VEB3), widened
by 3 sigma of the untrimmed spread. We take that spread as sigma/mean = 0.75 % of Vref,
above the 0.70 % that the review of the changed core measured on 30 samples.

The equations leave out the core's own errors, so the gains they give for each law are
scaled by the bench's gain of least TC over the equations' before the range is taken. The
bench gains are taken to 0.1 (24.6 and 24.0, so 1.0438 under the simulator's law and
1.0505 under the card's), because a rerun moves them in the last digits (24.603 by the
trapezoidal rule against 24.618 by gear) and the fixed count sat 0.1 unit from a rounding
step. When either target file is
missing, as for a new block, the sizing places the window on the equations alone and says
so. A bench gain more than 15 % from the equations' is refused as a stale or broken
record. The needed range is 22.77 to 25.84, 13.5 % of the gain.

Placed on the equations alone, the window of the 1.41 um design left the nominal part at
code 13 of 63 under the simulator's law, and the 61 samples of `make rows` (2026-12-23)
needed 13.2 steps below it. On the bench gains the nominal part sits near the middle of
the window under either law (*vref*, "Resistor laws and the trim target").

The LSB is set by what half of it costs after the trim. A gain error d moves Vref by d
times the PTAT part (0.616 V) at 27 C, and that error grows with absolute temperature, so
it tilts Vref. We hold the tilt at half an LSB to 3 ppm/K of Vref, which adds about
1.5 ppm/C to the box TC. That limits the LSB to 0.359 % of the gain. Five bits would need
40 steps, so the spec file now names six. The sizing takes the fewest units per R1 that
meet the limit at the low end of the range (19), which gives an LSB of one unit, 0.335 %
of the sized gain and 0.347 % at the low end, a tilt of at most 2.9 ppm/K. With the
window on the equations the low end was lower and R1 needed 20 units. The 63 segment
units span 20 % of the gain, so the window is centred on the needed range with 4.2 %
spare below and 3.6 % above. Code 0 gives 26.763, and code 63 gives 21.79 plus the closed
switches' Ron, 21.806 in all.

With a switch closed, its Ron stays in series, so each step is 2^k units less the Ron of
switch k at tt, 27 C and its own node. Those Ron values (0.59 to 1.19 kΩ) are in the
sizing file, from which `pirefsizer calibrate` takes the steps.

## Switches

The segments sit between Q3's emitter (E3, node N0) and the bottom of the fixed part
(N6), the smallest at the bottom. Switch k lies across segment k, drain on N(k+1), source
and body on N(k), gate on TRIM(k). At 1.8 V and -40 C the nodes sit at 0.75 to 0.79 V,
where a 10/0.5 switch reads 5.4 kΩ (fs) at 0.75 V but 41 kΩ at 0.85 V. That slope is the
hazard of finding 3, so every switch is sized at its own source node with all switches
below it open, the highest that node gets, at ss_cold and fs_cold.

We hold every switch's Ron at 1.8 V, -40 C and that node to 25 % of the LSB (7.24 kΩ).
At code 63 the closed switches then add at most 6 x 25 % of an LSB in series, and far
less at 3.3 V. The trim bench below measures what that moves between supplies. What the
spread of Ron over temperature adds to the TC at the extreme codes is not measured yet;
the tc bench of the whole block will show it.

| Bit | Segment (units) | Source node, worst (V) | W/L (um), fingers | Ron at the node, fs, -40 C (kΩ) | Ron at tt, 27 C (kΩ) |
|---|---|---|---|---|---|
| 0 | 1 | 0.7461 | 7.5/0.5, 1 | 6.87 | 1.18 |
| 1 | 2 | 0.7477 | 7.5/0.5, 1 | 7.02 | 1.19 |
| 2 | 4 | 0.7509 | 8/0.5, 1 | 6.91 | 1.12 |
| 3 | 8 | 0.7573 | 9/0.5, 1 | 6.92 | 1.02 |
| 4 | 16 | 0.7702 | 11/0.5, 2 | 7.20 | 0.88 |
| 5 | 32 | 0.7958 | 18/0.5, 2 | 7.10 | 0.59 |

## Trim bench

`pirefsizer bench trim` runs the output branch alone from the cells' own netlists: Q3
(one `pnp_05v5` unit), the `r_array` netlist with R3 and its segments, and the `trim`
netlist. An ideal source holds x·VT across the drawn R1 and a current-controlled source
feeds m times its current into VREF. Both ideal elements exist only in this bench. It runs
at ss_cold (high resistance) and fs_cold, at 1.8 and 3.3 V, with codes 0 and 63 and with
the top bit alone, which puts the top switch's source at the highest node any closed switch
sees.

The limit is 25 % of the LSB for every switch at 1.8 V. The worst is 22.8 % (fs_cold,
the top switch alone with its source at 0.796 V), a margin of 2.2 % of the LSB. At code 63
the worst is switch 1 at 22.2 %.

| Corner | Code 63, Ron per switch at 1.8 V, bit 0 first (% of the LSB) | top switch alone at 1.8 V (% of the LSB) | code 63 at 3.3 V, worst (% of the LSB) | Vref at code 63, 1.8 V minus 3.3 V (mV) |
|---|---|---|---|---|
| ss_cold | 9.4 9.4 8.9 8.0 6.5 4.0 | 7.2 | 0.9 | 0.65 |
| fs_cold | 22.1 22.2 21.2 19.4 15.5 9.6 | 22.8 | 1.0 | 1.56 |

The 1.56 mV at fs_cold is 0.09 %/V of line regulation that the closed switches add at the
extreme code, against the 1.5 %/V row. The margin is thin by design: the sizing took each
switch as narrow as the limit allows. At fs_cold and -40 C, 50 mV more on the top switch's
source (0.846 V against 0.796 V) multiplies its Ron by about 3 (switch table), so a core
whose E3 sits higher than this branch's must be rechecked here.

The bench's Ron for the top switch alone at ss_cold reads 3.9 % below the switch table at
the same node, which checks the table and its width scaling against a second simulation.

### Q3 law

After sizing, the same branch runs at tt and 1.8 V over -40 to 85 C with the code nearest
the sized gain (code 41, gain 23.534) and x·VT across R1 at every temperature. Vref stays
within 0.344 mV of the sizing's curve from the interpolated VEB table. The box TC is 19.1
ppm/C on the bench and 18.7 ppm/C predicted, both for the ideal branch with a flat
resistor law. Every operating point of the trim and Q3-law benches goes straight to gmin
stepping (`noopiter`): on the 0.69 um string a direct Newton step from zero overflowed
one resistor body's expression at -35 C, and the point recovered after it sat 0.14 mV off
its neighbours.

## Cells

| Cell | Contents | Size (um) | Area (um²) |
|---|---|---|---|
| `r_array` | 375 units in 5 rows of 75, 17 of them dummies, 0.9 um pitch; R1's and R3's centroids on one point; segments in the middle row; metal2 tracks over the contact heads | 70.5 x 69.6 | 4907.5 |
| `trim` | six switches, each in its own deep n-well with an n-well ring on VDD and its isolated p-well tapped to its source | 84.7 x 22.1 | 1876 |

The contents are those of the layout step of the 2026-12-23 run. The areas are from
`signoff run` on 2026-12-23 on this sizing, in which both cells passed DRC, LVS and
extraction, and the sizes are the bounding boxes of the same GDS. With units 1.41 um wide
the array took 17091 um², 43 % of the 40000 um² area row; at 0.69 um it takes 12 %. The
halved-width fault now draws R3 at the kit's 0.35 um, the drawable width nearest half.

The array's metal2 tracks run over the contact heads of the rows, with each via on its
pad, so the rows stand 0.21 um apart. A row gap that needed tracks between the rows would
be drawn 1.24 um or more, because the KLayout deck fails urpm.2 for gaps from 0.4 to
1.24 um; no count the sizing gives needs one. The deep n-well of every switch and the
6.3 um spacing between deep n-wells set the trim cell's size.

Two things the sign-off does not show. Magic extracts no diode for the junctions of the
isolated p-wells and deep n-wells, so their leakage is in no extracted netlist, only their
capacitance (about 9 fF from each segment node to VDD in the 2026-12-22 extraction). From
the kit's `diode_pw2dn` model it is a few pA for each switch at 85 C, against at least
48 nA in R3 (ss_cold in the trim bench). And LVS cannot show the deep n-wells tied to VDD
or the ring to VSS, because no device sits on those nets in either netlist; the extracted
capacitances do show the deep n-wells on VDD. In `r_array`, R1 has an odd count and takes
the centre, the trim run opens around it, and S0 sits 32.4 um from R1's centroid
(positions file of the layout step). Measured on the drawn GDS from the units' resistor
bodies, R1's and R3's centroids lie within 0.0005 um of each other, as do Q1's and Q2's in
`pnp_array` from their bipolar markers (`build/vref/layout/centroids.md` of the layout
step of 2026-12-23). The segments' mismatch is a
resistor ratio, so the trim removes it with the rest of the gain.

## Sink ratio

The sink carries (1 - K/e)·I2 out of E1 through a reference fed by one bias unit against
the leg's four. Both sink devices are built from `nfet_g5v0d10v5` units of 3/8, half the
length of the core's 3/16 NMOS unit. The fewest units that hold the drawn I1/I2 within
0.2 % of K/e are 17 against 16, which give I1/I2 = 0.73438 against 2/e = 0.73576, 0.188 %
low. This is the ratio that the core study's `raised_fast` candidate draws.

## Core devices

The core is the raised-base core of the core study with the faster loop (*Faster core
loop*). Its unit devices and counts are PMOS units of 40/5, NMOS units of 3/16 for the
tail, sink units of 3/8, loads of 60/15, legs of 4, 4 and 6 units, bias units of 1, 2 and
1 (sink reference, tail and VB), the tail of 4 against a diode of 4, and the sink of 17
against 16 above. The sink reference unit MPB has a source resistor of its own; the tail
and VB units share one (finding 22 of the design review). One PMOS unit carries I2/4 =
11.75 nA. Every degeneration resistor
follows from its drop at that current, and is drawn 0.35 um wide from the characterised
resistance per um:

| Resistor | Drop | Value (MΩ) | Drawn length (um) |
|---|---|---|---|
| RS2, RS1 (legs of 4) | 0.25 V at 47 nA | 5.32 | 721.18 |
| RS3 (output leg of 6) | 0.25 V at 70.5 nA | 3.55 | 480.795 |
| RSPB (sink reference unit MPB alone) | 0.25 V at 11.75 nA | 21.28 | 2884.625 |
| RSB (tail and VB units, 3) | 0.25 V at 35.25 nA | 7.09 | 961.56 |
| RSR (reference, 1 unit) | 0.1 V at 11.75 nA | 8.51 | 1153.865 |
| RSN (sink) | 0.1 V at 12.48 nA | 8.01 | 1085.995 |
| RLA, RLB (loads, half the tail of 2 units) | 0.103 V at 11.75 nA | 8.77 | 1188.48 |
| RB (holds VB) | 94 mV at 11.75 nA | 8.00 | 1084.635 |
| RSU (start-up) | | 2.00 | 271.18 |

Each is one device in the schematic. The sizing would split a resistor above 5000 um into
equal pieces, and it first drew them in pieces of at most 100 um. With the loads as 23
pieces, the start-up check found the core at ss_cold, 1.8 V and a 10 us ramp on a spurious
state of the kit's behavioural resistor body: a node inside RLA at -128 V and 1.95 mA into
MLA's source junction. As single devices every corner starts. The layout will fold these
resistors, and the extracted netlist must be checked for the same hazard.

Q2 is 4 units and Q1 8, after finding 13 of the design review. The start-up (MCX 20/10,
MNX 3/16, MS1 1/1, MS4 0.42/20 and RSU) and the 22 x 22 um `cap_mim_m3_1` filter (about
1 pF) come from the start-up study (*Start-up and output filter study*). MNX now takes its
gate from NT, the tail diode's gate, instead of NB (*Faster core loop*). The sizing runs no
simulation of its own; it prints that count.

## Checks

| Figure | Check | Result |
|---|---|---|
| R1 | 25.85 mV over I2 | 550.0 kΩ by hand at 47 nA, 550.3 kΩ sized; the tcltest checks 517 kΩ at 50 nA |
| gain | first-order hand figure | 0.44 % (simulated law) and 0.35 % (card law) from it, within 15 % |
| LSB limit | 3 ppm/K from half an LSB by hand | tcltest |
| resistor | drawn 1.41 x 100 um by hand | 0.00008 % |
| window | bench gain over the equations' gain, within 15 % | 4.4 % (simulated law) and 5.05 % (card law), bench gains taken to 0.1 |
| Ron | square law at 3.3 V gate | factor 0.785, within 0.6 to 1.4 |
