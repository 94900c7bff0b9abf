# vref

`vref` is a sub-microwatt voltage reference built on the Kerns peaking current source,
described in section 3.2 of "Design and implementation of an ultra-low power passive UHF
RFID tag". On SKY130 the PNP collectors are the substrate, so the peaking relation is
written in emitter currents and closed by a feedback loop that holds V(T) = V(E2). Every
MOS is a 5 V device, the bipolars are `pnp_05v5` and every resistor is `res_xhigh_po`.
The specification table is `signoff/vref.limits.toml` in the project.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 to 3.3 V |
| VSS | supply | ground, also the PNP collectors (substrate) |
| VREF | output | reference, filtered by an on-chip `cap_mim_m3_1`; rated load below |
| TRIM[n-1:0] | input | R3 trim code, VDD-level logic, n from the spec file |

## Trim

R3 ends at Q3's emitter in six binary segments of 1 to 32 units (one unit, 28.96 kΩ, is
the LSB: 0.335 % of the gain m·R3/R1). TRIM[k] high closes the switch across segment k and
shorts it, so code 0 gives the highest Vref and code 63 the lowest. The default spec names
six bits. How the range and LSB were chosen is in *Sizing of the resistors and the trim*.

## Schematic

`pirefsizer emit` writes `vref.sch` with the kit's symbols and netlists it with xschem. It
holds every cell as an instance of a symbol the tool writes from the cell's netlist
(`pnp_array`, `r_array`, `trim`, `core`, `startup` and `filter`) and Q3, which no cell
holds, so the netlist is hierarchical. The core is the raised-base core with the faster
loop and the sized devices (one symbol per MOS unit, every degeneration resistor one
`res_xhigh_po` 0.35 um wide), with the start-up circuit and the 1 pF `cap_mim_m3_1` output
filter beside it (*Start-up and
output filter study*). The core was changed for a faster loop as *Faster core loop*
describes: I2 is 47 nA at tt and 27 C (the sizing takes it from the spec's 300 nA budget,
*Sizing of the resistors and the trim*, "Supply budget"), the tail has two bias units, the sink reference one
with a source resistor of its own, and the start-up lets go when NT rises. Once the core
runs, the start-up carries leakage only: 14.96 pA at most, at the ff corner, 3.3 V and 85 C,
from the start-up study's ammeter on the old core's study netlist with the same start-up
devices; the review of the faster core found at most 12 pA in decks of its own.

The specification names a cascode MN6 and a planted fault that shorts it. The core has no
MN6: none of its drains that set I2 or I3 follows VDD, and three recorded attempts to add an
NMOS cascode made line regulation and PSRR worse (*Faster core loop*, "MN6"). The fault stays
on the open list as unmet.

`pirefsizer check` runs four invariants on the emitted netlist and then the supply current
against the budget, and stops at the first that fails; `make` runs it. The figures below are
from `make` on the default spec on 2026-12-23.

| Invariant | Result |
|---|---|
| mirror ratio I1/I2 = K/e as drawn, from the netlist, within 0.2 % | 0.73438 against 0.73576 (MPB 1 against MP1 4, MNS 17 against MNR 16, Q1 8 against Q2 4), -0.188 % |
| I1 at the peak: I2 at 0.95, 1.00 and 1.05 of VT/R1 with an ideal sink holding V(T) = V(E2), tt, 27 C | I1 35.2430, 35.3218, 35.3122 nA; dips 0.223 % and 0.027 % against the hand figures 1 - x·e^(1-x) of 0.129 % and 0.121 %; their sum 0.999 times the hand sum |
| I2·R1 = VT within 3 %, closed loop from a 100 us ramp, five process corners, 27 C, 1.8 V, mid code | 1.0188 (fs) to 1.0196 (ff); V(T) - V(E2) -0.16 to -0.22 mV; Vref 1.2218 to 1.2266 V |
| start-up from zero, five corners at their temperatures, 1.8 and 3.3 V, ramps of 10 us and 1 ms | started in all 20 runs: loop inputs within 20 mV, E2 above 0.3 V, Vref still over the last 100 us and within 2 % of the running value |
| supply current at the sizing's worst corner (ff_hot's models, 27 C, 3.3 V, mid code), averaged over the last 100 us of a 3 ms run, within `current_max` and within 10 % of the sizing's figure | 282.4 nA against 300 nA; the sizing's figure is 279.3 nA (+1.1 %), and `make rows` read 282.3 nA at ff_hot |

The I2·R1 figure carries the emitter-form IS ratio (x = 1.0104 from the characterisation),
so it sits about 1 % above VT at every corner. The rest, about 0.9 %, is the drawn sink ratio
(0.19 % low) and the NPN pair's base current drawn from T, which the doubled tail made
larger (finding 26 of the design review); both are proportional errors that the trim
removes.

The peak of I1 lies at about 1.019 of VT/R1 rather than at VT/R1 (a parabola through the
three points). Small runs with a plain PNP model of IS and BF only put it at 1.001, and
adding the model's recombination base current moves it to 1.011, so the kit PNP's base
current moves the peak. The check therefore takes each dip within 0.1 to 1.9 times its
hand figure, which still fails a dip of the wrong sign or of twice the hand figure, and
holds the sum of the two dips within 5 % of the hand sum, which hardly moves with the
peak's position.

## Rows on the schematic

`make rows` (`pirefsizer bench rows`) measures the rows of the table on the emitted
schematic; the figures below are from its run of 2026-12-23 on the 0.69 um array with the
window on the bench gains (275 ngspice runs, about 60 minutes on eight cores shared with
`make laws`), generated in full into *Schematic row figures*. Every point is the end of a
transient from a supply ramp with the rated 2 pF on VREF, integrated by gear. A point
counts only if the core runs, every probed node lies within the supplies, Vref and E3 swing
by less than 0.05 % over the last 100 us, and R3's drop over R1's lies within 10 % of the
drawn gain at the part's code. Settling is taken from a 10 us supply ramp, as the row
states. Each part is read once at 27 C and 1.8 V at the middle code, and the calibration
picks its code from that one reading; the part keeps the code at every supply and
temperature. The target is 1.26118 V, the Vref of least box TC of the nominal schematic.
TC is the box TC over ten temperatures from -40 to 85 C; line regulation is the box figure
over 1.8, 2.3, 2.8 and 3.3 V at the corner's temperature. The mismatch samples are tt_mm
seeds 1 to 60 and 114, the seed that failed the TC row at the review of the old core.

| Corner | code | TC 1.8 / 3.3 V (ppm/C) | line regulation (%/V) | Idd 3.3 V, 27 C (nA) | settling 1.8 / 3.3 V (us) | trimmed Vref (V) |
|---|---|---|---|---|---|---|
| tt | 27 | 8.7 / 11.2 | 0.035 | 239.0 | 276.5 / 242.8 | 1.26176 |
| ss_cold | 27 | 11.2 / 12.7 | 0.015 | 207.6 | 283.5 / 275.3 | 1.26087 |
| ff_hot | 29 | 20.5 / 15.7 | 0.057 | 282.3 | 264.3 / 212.6 | 1.26105 |
| sf_cold | 27 | 14.3 / 19.5 | 0.018 | 239.6 | 227.7 / 253.8 | 1.26018 |
| fs_cold | 27 | 11.8 / 9.4 | 0.043 | 238.6 | 265.4 / 244.8 | 1.26222 |

| Row | Limit | Schematic figure | State |
|---|---|---|---|
| tc | 50 ppm/C | 20.5 ppm/C (ff_hot, 1.8 V) | met on the schematic |
| tc_mc | 50 ppm/C, 30 samples | 40.9 ppm/C worst over 61 samples (seed 26, 1.8 V); mean plus 3 sigma 36.4 (1.8 V) and 38.3 (3.3 V); none above 50 | met on the schematic |
| spread | sigma/mean 0.1667 % | 0.053 % (61 samples) | met on the schematic |
| supply_current | 300 nA | 282.3 nA (ff_hot) | met on the schematic |
| supply_current_mc | 300 nA, 30 samples | 246.9 nA worst | met on the schematic |
| line_regulation | 1.5 %/V | 0.057 %/V (ff_hot) | met on the schematic |
| line_regulation_mc | 1.5 %/V, 30 samples | 0.138 %/V worst | met on the schematic |
| settling | 500 us | 212.6 to 283.5 us | met on the schematic |
| settling_mc | 500 us, 30 samples at 1.8 V, 27 C | 246.5 to 297.9 us | met on the schematic |
| startup | every run | 20 of 20 (`pirefsizer check`) | met on the schematic |
| spread_untrimmed (stretch) | sigma/mean 0.667 % | 0.661 % | met on the schematic, by 0.006 % |
| psrr (stretch) | 40 dB at 1 kHz | 23.9 to 24.6 dB (`pirefsizer bench psrr`, middle code) | missed |
| noise (stretch) | none | 851 to 1483 uV rms from 0.1 to 10 Hz at code 0 (`pirefsizer bench smallsignal`), without the resistor bodies' thermal noise | measured, no limit |
| area | 40000 um² | 38411 um² (`signoff run` of 2026-12-23) | met in the sign-off; our target of 36000 um² is missed |

The trimmed codes of the 61 samples run from 19 to 37 of 0 to 63 (sigma 4.05 steps), and
the corners pick 27 to 29, so the window keeps 19 steps below the lowest code reached and
26 above the highest. On the 1.41 um design, with the window placed on the equations, the
nominal part picked code 13 and the samples 5 to 22.

The calibration was compared with a sweep of every code at sample 1: the reading picks code
29 (predicted 1.26119 V), and the sweep puts code 29 nearest the target (1.26118 V).

Seven of the 61 samples needed the second, slower ramp (300 us) before every point passed
the checks; the kit's behavioural resistor body can leave a transient on a spurious state,
and the bench retries such a run at most three times. Two checks were added in this run's
work (findings 33 and 34 of the design review). Under the trapezoidal rule E3 and the
segment nodes rang from step to step by some 40 mV under a still Vref, which took one
sample to 75 ppm/C and held one corner point at VDD; and under the card's law one point
settled with Vref 0.5 V below E3. On the same design the supply current at tt reads
239.0 nA by gear and read 235.5 nA by the trapezoidal rule; the 1.41 um design read
235.6 nA by the trapezoidal rule. The rows are still to be
measured after extraction, by the sign-off's own benches.

## Resistor laws and the trim target

This ngspice applies no temperature coefficient to the body of the kit's `res_xhigh_po`,
because the body's value is an expression of its own voltage, so every figure above comes
from a flat resistor body. Silicon follows the model card (tc1 -2.47e-3 /K and tc2
2.7e-6 /K² about 25 C at tt). The sign-off runs the same ngspice, so it judges the flat law.

`pirefsizer bench rows --law card` emulates the card: at each temperature it sets the kit's
own sheet parameter `sw_sky130_fd_pr__res_xhigh_po_rs` to the card's law, in a `.param`
that keeps the kit's variation term, and runs each temperature in a deck of its own. The
heads already follow their own law in ngspice. One drawn unit (0.69 x 9.18 um) reads
33898.7 Ω at -40 C and 24958.4 Ω at 85 C against 33899.0 Ω and 24958.6 Ω by hand (within
0.0009 %, against a 0.1 % limit); without the heads' law the hand figure would be 0.02 % and
0.05 % higher.

The figures below are from `make laws` of 2026-12-23 on the 0.69 um array with the
recentred window, on seeds 1 to 30 (180, 404, 393 and 89 ngspice runs), each generated into
a file titled *Schematic row figures* whose first line names its command and options. Each
part is trimmed to the target of its own law unless the row says otherwise.

| Figure | simulator's law | card's law |
|---|---|---|
| target: Vref of least box TC of the nominal part | 1.26118 V | 1.24514 V |
| nominal box TC at that target | 8.73 ppm/C | 2.71 ppm/C |
| code of the nominal part (of 0 to 63) | 27 | 35 |
| codes of the corners; of the samples | 27 to 29; 20 to 33 | 34 to 37; 28 to 41 |
| TC at the five corners, worst | 20.5 ppm/C (ff_hot, 1.8 V) | 22.7 ppm/C (sf_cold, 3.3 V) |
| TC over 30 samples, worst; mean + 3 sigma | 40.9; 39.8 ppm/C | 41.2; 42.6 ppm/C |
| spread after trim, sigma/mean | 0.056 % | 0.052 % |
| line regulation, worst over corners and samples | 0.127 %/V | 0.127 %/V |
| Idd at ff_hot, 3.3 V, 27 C (the row) | 282.3 nA | 283.7 nA |
| Idd at ff_hot, 3.3 V, 85 C | 335.1 nA | 384.3 nA |
| Idd over 30 samples at 3.3 V, worst over temperature | 289.5 nA at 85 C | 335.5 nA at 85 C |

Both laws meet the TC, spread and line rows. The target under the card's law lies 16.0 mV
below the simulator's, and the nominal part takes 8 codes more. The card's law lowers the
resistors when hot, so the current at 85 C and 3.3 V rises to 384.3 nA at ff_hot. The supply
current row is taken at 27 C, where it is met; over temperature the block draws up to
335.1 nA under the simulator's law and 384.3 nA under the card's.

A wrong target costs the TC row. A card-law part trimmed to the simulator's target keeps
41.1 / 45.8 ppm/C at tt and 59.2 ppm/C at sf_cold, and over the samples reaches 79.5 ppm/C with
12 of 30 above 50. A flat-law part trimmed to the card's target reaches 62.2 ppm/C at ff_hot
and 82.5 ppm/C over the samples, with 12 of 30 above 50.

A part is therefore trimmed to the card's target, `designs/vref/target_card.tcl`, which
`pirefsizer calibrate` uses by default. The sign-off judges the simulator's law, so its
benches must trim to the simulator's target, `designs/vref/target_sim.tcl`
(`pirefsizer calibrate --law sim`); trimmed to the card's target, its TC bench would fail.

The trim window holds both laws with room on either side. The sizing places it on the gains
of least TC that these benches find (*Sizing of the resistors and the trim*, "Trim range
and LSB"). Under the simulator's law the nominal part picks code 27: 3 sigma of the
samples' codes plus the corners' reach needs 11.1 steps below it and 13.1 above, and the
window leaves 27 and 36. Under the card's law it picks code 35, needs 11.8 and 12.8, and
leaves 35 and 28. On the 61 samples of `make rows` 12.2 steps are needed below code 27. With
the window on the equations the 1.41 um design had left 13 steps below code 13 where 13.2
were needed.

The sizing's equations put the gain of least TC (G = m·R3/R1) at 23.568 under the
simulator's law and 22.847 under the card's (*Sizing of the resistors and the trim*,
"Gain"). The benches find 24.618 and 24.007 on the nominal schematic: the equations lie
4.3 % and 4.8 % low under either law, while the difference between the laws, 2.5 % from the
benches, is 3.2 % in the equations. The sizing takes the bench gains to 0.1 (24.6 and 24.0)
to place the window, so the nominal codes sit near the middle of the range under either law.

## Small-signal benches

The small-signal benches take their operating point from the end of a settled transient:
its node voltages go to `.op` as nodesets, and every node of the op must lie within 1 mV of
the transient and within the supplies, else the bench fails. Figures from `make rows` of
2026-12-23 on the 0.69 um array, generated into *Loop gain figures*, *Small-signal figures*
and *PSRR figures*.

- Loop gain, broken at PG by double injection, at the five corners and 1.8 and 3.3 V: DC
  gain 35.8 to 37.3 dB, unity gain at 1.30 to 1.80 kHz, phase margin 71.7 to 73.6 degrees,
  the pole at PG at 21.0 to 24.9 Hz and at CB at 6.10 to 8.41 kHz. The dominant pole at tt
  and 1.8 V is 0.94 of the hand figure from the pair's gm and PG's capacitance.
- PSRR at 1 kHz from AC at the middle code: 23.9 to 24.6 dB (22.8 to 23.7 dB at code 0).
  At tt it agrees with the ripple transient of `pirefsizer bench psrr` within 0.01 dB. The
  stretch row asks 40 dB; the 1 pF filter is sized for settling, and about 20 pF would be
  needed for the row.
- Output noise from 0.1 to 10 Hz at code 0: 851 (ff_hot) to 1483 uV rms (sf_cold), led by
  the 1/f noise of the PNP base currents at VB. The kit's resistor body is noiseless in
  this ngspice, so the resistors' thermal noise is not in the figure.
- DC temperature sweep at tt, 1.8 V and the middle code, from the op at -40 C, in steps of
  1 C: at the ten temperatures of the rows benches every node lies within 0.51 mV of the
  settled transient, and the box TC of the untrimmed part is 25.6 ppm/C from the sweep
  against 25.4 ppm/C from the ten transients. The sweep left the running branch at one of
  its 126 points, 62 C, and came back at the next: a DC sweep of this core is not safe
  between checked points, so the rows stay on transients, and the bench names every point
  off the branch and keeps it out of its figure.

## Rated load

VREF is the top of R3 and has an output resistance of about 9.3 MΩ at the middle code
(R3 of 307 units of 28.96 kΩ plus VT/I3 at 70.5 nA, from the sizing). It must drive
no DC load: a 1 GΩ meter already pulls it about 0.9 % low, and a 10 MΩ meter collapses it. It may drive at most 2 pF beside its own filter, because the output time
constant sets the settling row. A user that needs more drives a buffer from VREF.

For the same reason, the reading that `pirefsizer calibrate` takes must come through a
buffer, or be corrected for the stated resistance of the meter.

## Cells

| Cell | Contents | State |
|---|---|---|
| `pnp_array` | Q1 (8 units) and Q2 (4 units) of `pnp_05v5_W3p40L3p40` in a common-centroid array, bases on VB, with a ring of dummies and a substrate guard ring | drawn, in sign-off |
| `r_array` | R1 (19 units) and R3 (276 fixed units and six binary trim segments of 1 to 32 units) of `res_xhigh_po`, 0.69 x 9.18 um, interdigitated in 5 rows with R1's and R3's centroids on one point, dummies at every row end and a substrate guard ring | drawn, in sign-off (4908 um²) |
| `trim` | six `nfet_g5v0d10v5` switches (7.5 to 18 um wide, 0.5 um long), each in its own deep n-well and isolated p-well with its body on its source | drawn, in sign-off |
| `core` | raised-base core with the faster loop, drawn densely (see "Core layout"): the PMOS legs MP1, MP2 and MP3 mirrored about one centre with the bias units and dummies, the loads MLA and MLB crossed in halves, the sink MNS and its reference MNR and the tail MND and MNT in common-centroid grids, the ten degeneration and bias resistors as meanders of 0.35 um strips 0.21 um apart, RS1, RS2 and RS3 interleaved, RSN and RSR interleaved, RLA and RLB interleaved, the NPN pair QA and QB in a p+ ring of its own, and a substrate guard ring. Q1 and Q2 are in `pnp_array` | drawn, in sign-off (21184 um²), placed in `vref` |
| `startup` | one-shot start-up: MCX (`pfet_g5v0d10v5` 20/10 as a capacitor, in an n-well of its own on X), MNX, MS1 and MS4 (`nfet_g5v0d10v5`), and RSU (`res_xhigh_po` 0.35 x 271.18 um, drawn in 21 straight pieces in series) in two bays of a substrate guard ring | drawn, in sign-off (1174 um²), placed in `vref` |
| `filter` | the 22 x 22 um `cap_mim_m3_1` from VREF (top plate) to VSS, with its bottom plate tied to a substrate guard ring | drawn, in sign-off (706 um²); in the `vref` schematic as the cell, and in the `vref` layout its capacitor is drawn over `r_array` by the top-level generator (see "Top level") |

The drawn cells add up to 31307 um² (`signoff run` of 2026-12-23). With units 0.69 um wide
`r_array` went from 17091 to 4908 um², and the dense redraw took the core from 52616 to
21184 um², 68 % of the sum.

## Top level

![The vref layout, drawn by `pirefsizer layout` and rendered from its GDS by `lib/pirefsizer/flow/picture.py`; the filter's capacitor over `r_array` is not among the layers shown](vref_layout.png)

The `vref` layout is 262.2 by 146.1 um, 38411 um² in `signoff run` of 2026-12-23, which
passes DRC, LVS against the hierarchical netlist (491 devices and 9 ports match, sizes
checked) and extraction (3539 fF of wiring). It meets the 40000 um² row and misses our
36000 um² target by 6.7 %. A Magic generator (`lib/pirefsizer/cells/vref/magic.tcl`)
reads every cell from its signed-off GDS, read-only, and places them:

- `startup` and `pnp_array` side by side at the bottom left, `r_array` mirrored above them
  so that T, VREF, E3 and N1 to N3 face the core, and `trim` mirrored on top;
- the core on the right, with Q3 above its left end;
- the 22 x 22 um MIM capacitor over the upper middle of `r_array`, its top plate leaving
  upward on metal4 to the VREF track and its bottom plate tied down to `r_array`'s ring. It
  is drawn by the same kit generator call as the `filter` cell rather than as that cell,
  whose own tap ring cannot sit over `r_array`; LVS matches it to the filter instance.

Every core port but E1 lies on the core's left side, so a channel of nine tracks (metal3
vertical, metal2 horizontal) runs between the two columns, and a strip at the bottom
carries E1, TL and VB. The segment nets N1 to N6 run from `r_array`'s sides up to the trim.
A substrate ring of p-tap surrounds the block, with metal1 bridges from every cell's ring.
VSS is on the ring, VDD and VREF are on their channel tracks inside the block, and TRIM0 to
TRIM5 are on metal2 at the top edge. The plan that would reach 36000 um² needs another
floorplan, for example the trim turned beside `r_array`.

Measured on the top-level GDS by the layout step of 2026-12-23, every centroid matches its
cell's figure: Q1 and Q2, and R1 and R3, at 0.000 um, every matched group of the core
within 0.004 um, and QA and QB 15.62 um apart.

One run of the extracted block (the sign-off's extraction of 2026-12-23) through the
settling bench at tt, 27 C and 1.8 V, from a 10 us ramp with 2 pF on VREF at code 32, gave
Vref 1.25119 V at 2 ms and settling within 0.5 % in 293.1 us, against 1.25117 V and
270.9 us on the schematic. It was run from a script outside the repository. The rows after
extraction at every corner and sample are not run yet.

## Core layout

![The core cell, drawn by `pirefsizer layout` and rendered from its GDS by `lib/pirefsizer/flow/picture.py`](core_layout.png)

The core cell is 161.6 by 131.1 um. Its device area, the kit generators' boxes of its MOS
and npn devices and its resistor strips at their pitch (the sizing's area model), is 14822
um², so the fill is 0.70. At lower budgets the longer resistor row leaves more of the cell blank
(0.665 at 210 nA), and the sizing's area estimate takes that lower fill. About 1900 um² is
still blank, beside the npn pair, under the loads and below the shorter resistor strips.

From the bottom, the cell holds these bands:

- The NMOS band, in the cell's substrate as before, with a p+ tap strip above it. Each of
  its five rows starts and ends with a dummy. The sink is a 5 by 7 checkerboard of MNS and
  MNR with MNS at the centre and one dummy pair in opposite corners, and the tail a 5 by 2
  grid of MND and MNT with one dummy pair.
- The resistor row, strips up to 60 um long, 0.21 um apart, in four blocks with a dummy
  strip at each end: RS1, RS2 and RS3 interleaved and mirrored, RSN and RSR likewise, RLA
  and RLB likewise, and RSPB, RSB and RB one after another. Each resistor has an even
  number of strips, so that both its ends leave on the side of its nets (206 strips,
  against the 199 of the area model). RS3's and RSN's shorter strips are centred on their
  block's longest, so that the centroids also agree in y. Neighbouring strips are joined
  on metal1, and joins that cross other strips run on metal2 over the heads.
- The PMOS row on top: a dummy, MPT, MPB, the mirrored legs, MPV, MPT and a dummy, with an
  n+ tap strip after every four units (LU.3). The loads stand beside the resistor row, MLA
  and MLB each drawn as two halves of 30/15 crossed in a 2 by 2 square between short-gate
  dummies; LVS merges the halves. The NPN pair sits beside the PMOS row in its own ring.

Metal3 tracks run over each band's devices, and nine metal4 spines over the loads join the
bands. Over the resistor strips there is no metal3 or metal4, and metal2 only at the joins
and end risers over the heads (40 um²), so the filter capacitor can later sit over them.
The generator refuses sizes that its tracks cannot land on: NMOS units narrower than
2.64 um, PMOS legs narrower than 20 um and loads narrower than 6.02 um.

Extraction finds 2479 fF of wiring capacitance in the core, 290 fF of it on PG and 271 fF
on NB. No bench has run on the extracted core yet.

### Centroids

Measured on the GDS by the layout step of 2026-12-23 (`build/vref/layout/centroids.md`).
Each device's centre is the centre of its own channel, resistor body or bipolar marker, and
a group's centroid is the mean of its devices' centres.

| Groups | Units | Distance (um) |
|---|---|---|
| MP1, MP2, MP3 | 4, 4, 6 | 0.000 |
| MNS, MNR | 17, 16 | 0.000 |
| MND, MNT | 4, 4 | 0.000 |
| MLA, MLB | 2, 2 (halves) | 0.000 |
| RS1, RS2 | 14, 14 strips | 0.000 |
| RS3 against RS1 and RS2 | 10, 14 strips | 0.005 (in y) |
| RLA, RLB | 20, 20 strips | 0.000 |
| RSN, RSR | 20, 20 strips | 0.002 |
| QA, QB | 1, 1 | 15.620 |
| Q1, Q2 (`pnp_array`) | 8, 4 | 0.000 |
| R1, R3 (`r_array`) | 19, 276 | 0.000 |

QA and QB are one unit each, and so are MPB and MPV, so neither pair can share a centroid.
They sit side by side, as before. Every PMOS unit faces the same way, with its drain on the
left.

## Mismatch budget

The constant loop error that the trim cannot remove has a sigma of 0.256 mV at tt, against
the plan's 0.25 mV: 0.128 mV from the MOS groups, most of the rest from the PNP array's Q2
and Q1 and from the NPN pair (*Mismatch budget of the core*, `make study-mismatch` of
2026-12-23). Over the 61 samples the TC row still holds with mean plus 3 sigma at 36.4 and
38.3 ppm/C. The dense core meets its area target, so no device of the core was cut.
