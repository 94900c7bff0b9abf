# Sizing of the resistors and the trim

R1 and R3 are built from one unit of `res_xhigh_po`, 1.41 um wide and 17.48 um long
(25.87 kΩ at 27 C), so that their ratio is set by counts. R1 is 20 units (517.4 kΩ). R3
is 277 fixed units and six binary segments of 1 to 32 units at Q3's end, each shorted by
an `nfet_g5v0d10v5` switch in its own isolated p-well. One unit is the LSB: 0.319 % of
the gain m·R3/R1, which the code moves from 20.8 to 25.5 around the sized 23.51. The trim
therefore has six bits, one more than the first spec file named.

Every figure below was made by `make` (characterise, size, emit, layout and bench) on
2026-12-22 from `specs/vref.spec`, unless a line names another run. The sizing writes
`build/vref/sizing.tcl`, and the bench figures are generated into *Trim bench figures*
(`doc/trim_bench_figures.md`).

## Device data

`pirefsizer characterise` runs every bench on the kit's combined library and writes the
tables into `build/vref/devices.tcl`. The sizing reads only that file.

| Figure | Bench | tt | low resistance (`ll`) | high resistance (`hh`) |
|---|---|---|---|---|
| sheet resistance (Ω/sq) | 0.69, 1.41 and 2.85 um wide, 10 to 640 um long, fitted | 2000.0 | 1700.0 | 2300.0 |
| width loss (um) | same fit | 0.056 | 0.056 | 0.056 |
| head at 1.41 um (Ω, 27 C) | intercept of the length fit | 68.0 | 59.5 | 76.5 |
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
At 50 nA, tt and 27 C they read 0.8267 V and 0.9107 V. The switch table holds Ron of a
10/0.5 `nfet_g5v0d10v5` with its body on its source, at gate voltages of 1.8 and 3.3 V,
channel voltages from 0.3 to 1.3 V, the five corners and -40, 27 and 85 C. Its hand check
(3.3 V gate, 0.3 V channel, tt, 27 C) reads 225.0 Ω against 286.7 Ω from the square law
with the threshold and k' taken from the VGS table.

## R1

R1 comes from the peaking condition I2·R1 = VT at 27 C: 25.865 mV over 50 nA is 517.3 kΩ
(the plan's hand figure, 25.85 mV over 50 nA, is 517 kΩ). The drawn 20 units give
517.4 kΩ.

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
| simulated (flat) | 23.506 | 17.4 | 1.2264 | 23.609 |
| model card | 22.786 | 11.9 | 1.2075 | 22.865 |

The hand figure cancels the slope of VEB3 at 27 C with the PTAT slope and leaves out the
curvature. The core study's chosen core reached its least TC at a gain of 24.2 (R3 of
8.34 MΩ), 2.9 % above the simulated-law figure here, because its loop does not hold
I2·R1 at exactly x·VT and its legs are not ideal. The trim covers that as well.

## Trim range and LSB

The calibration picks the code at 27 C and 1.8 V that brings Vref nearest the target, the
Vref of least box TC. The range must reach, for both laws, the gain that meets the target
at each of the five locked corners (their resistor corner moves I3 and so VEB3), widened
by 3 sigma of the untrimmed spread. We take that spread as sigma/mean = 0.75 % of Vref,
above the 0.70 % that the review of the changed core measured on 30 samples. The needed
range is 21.62 to 24.70, 14.2 % of the gain.

The LSB is set by what half of it costs after the trim. A gain error d moves Vref by d
times the PTAT part (0.614 V) at 27 C, and that error grows with absolute temperature, so
it tilts Vref. We hold the tilt at half an LSB to 3 ppm/K of Vref, which adds about
1.5 ppm/C to the box TC. That limits the LSB to 0.360 % of the gain. Five bits would need
40 steps, so the spec file now names six. The sizing takes the fewest units per R1 that
meet the limit (20), which gives an LSB of one unit: 0.319 % of the sized gain and 0.347 %
at the low end of the range, a tilt of at most 2.9 ppm/K. The 63 segment units span 20 %
of the gain, so the window is centred on the needed range with about 3.5 % spare at each
end: code 0 gives 25.50 and code 63 gives 20.78 plus the closed switches' Ron.

With a switch closed, its Ron stays in series, so each step is 2^k units less the Ron of
switch k at tt, 27 C and its own node. Those Ron values (0.53 to 1.05 kΩ) are in the
sizing file, from which `calibrate` will take the steps.

## Switches

The segments sit between Q3's emitter (E3, node N0) and the bottom of the fixed part
(N6), the smallest at the bottom. Switch k lies across segment k, drain on N(k+1), source
and body on N(k), gate on TRIM(k). At 1.8 V and -40 C the nodes sit at 0.75 to 0.80 V,
where a 10/0.5 switch reads 5.4 kΩ (fs) at 0.75 V but 41 kΩ at 0.85 V. That slope is the
hazard of finding 3, so every switch is sized at its own source node with all switches
below it open, the highest that node gets, at ss_cold and fs_cold.

We hold every switch's Ron at 1.8 V, -40 C and that node to 25 % of the LSB (6.47 kΩ).
At code 63 the closed switches then add at most 6 x 25 % of an LSB in series, and far
less at 3.3 V. The trim bench below measures what that moves between supplies. What the
spread of Ron over temperature adds to the TC at the extreme codes is not measured yet;
the tc bench of the whole block will show it.

| Bit | Segment (units) | Source node, worst (V) | W/L (um), fingers | Ron at the node, fs, -40 C (kΩ) | Ron at tt, 27 C (kΩ) |
|---|---|---|---|---|---|
| 0 | 1 | 0.7474 | 8.5/0.5, 1 | 6.17 | 1.04 |
| 1 | 2 | 0.7489 | 8.5/0.5, 1 | 6.30 | 1.05 |
| 2 | 4 | 0.7519 | 9/0.5, 1 | 6.26 | 1.00 |
| 3 | 8 | 0.7580 | 10/0.5, 1 | 6.31 | 0.92 |
| 4 | 16 | 0.7702 | 13/0.5, 2 | 6.09 | 0.74 |
| 5 | 32 | 0.7946 | 20/0.5, 2 | 6.24 | 0.53 |

## Trim bench

`pirefsizer bench trim` runs the output branch alone from the cells' own netlists: Q3
(one `pnp_05v5` unit), the `r_array` netlist with R3 and its segments, and the `trim`
netlist. An ideal source holds x·VT across the drawn R1 and a current-controlled source
feeds m times its current into VREF. Both ideal elements exist only in this bench. It runs
at ss_cold (high resistance) and fs_cold, at 1.8 and 3.3 V, with codes 0 and 63 and with
the top bit alone, which puts the top switch's source at the highest node any closed switch
sees.

The limit is 25 % of the LSB for every switch at 1.8 V. The worst is 23.1 % (fs_cold, top
switch alone, its source at 0.795 V), a margin of 1.9 % of the LSB.

| Corner | Code 63, Ron per switch at 1.8 V, bit 0 first (% of the LSB) | top switch alone at 1.8 V (% of the LSB) | code 63 at 3.3 V, worst (% of the LSB) | Vref at code 63, 1.8 V minus 3.3 V (mV) |
|---|---|---|---|---|
| ss_cold | 9.5 9.5 9.1 8.3 6.1 4.1 | 7.1 | 0.9 | 0.62 |
| fs_cold | 22.9 23.0 22.1 20.4 14.4 10.0 | 23.1 | 1.0 | 1.51 |

The 1.51 mV at fs_cold is 0.09 %/V of line regulation that the closed switches add at the
extreme code, against the 1.5 %/V row. The margin is thin by design: the sizing took each
switch as narrow as the limit allows. At fs_cold and -40 C, 50 mV more on the top switch's
source (0.845 V against 0.795 V) multiplies its Ron by about 3 (switch table), so a core
whose E3 sits higher than this branch's must be rechecked here.

The bench's Ron for the top switch alone at ss_cold reads 4.4 % below the switch table at
the same node, which checks the table and its width scaling against a second simulation.

### Q3 law

After sizing, the same branch runs at tt and 1.8 V over -40 to 85 C with the code nearest
the sized gain (code 27, gain 23.486) and x·VT across R1 at every temperature. Vref stays
within 0.36 mV of the sizing's curve from the interpolated VEB table. The box TC is 18.7
ppm/C on the bench and 18.2 ppm/C predicted, both for the ideal branch with a flat
resistor law.

## Cells

| Cell | Contents | Size (um) | Area (um²) |
|---|---|---|---|
| `r_array` | 375 units in 5 rows of 75, 15 of them dummies, 1.62 um pitch; R1's and R3's centroids on one point; segments in the middle row | 126.4 x 130.3 | 16469 |
| `trim` | six switches, each in its own deep n-well with an n-well ring on VDD and its isolated p-well tapped to its source | 84.7 x 23.1 | 1961 |

Both pass DRC, LVS and extraction in `signoff run` (areas as signoff reports them). The
resistor array is 41 % of the 40000 um² area row, because R3 (8.8 MΩ at code 0) is drawn
1.41 um wide so that the halved-width fault can be built (finding 10). The deep n-well of
every switch and the 6.3 um spacing between deep n-wells set the trim cell's size.

Two things the sign-off does not show. Magic extracts no diode for the junctions of the
isolated p-wells and deep n-wells, so their leakage is in no extracted netlist, only their
capacitance (about 9 fF from each segment node to VDD). From the kit's `diode_pw2dn` model
it is a few pA for each switch at 85 C, against 50 to 80 nA in R3. And LVS cannot show the
deep n-wells tied to VDD or the ring to VSS, because no device sits on those nets in either
netlist; the extracted capacitances do show the deep n-wells on VDD. In `r_array`, R3's
odd count puts S0 at the end of the middle row, 58.3 um from R1's centroid (positions
file of the layout run). The
segments' mismatch is a resistor ratio, so the trim removes it with the rest of the gain.

## Sink ratio

The sink carries (1 - K/e)·I2 out of E1 through a reference fed by two bias units against
the leg's four. The fewest NMOS units that hold the drawn I1/I2 within 0.2 % of K/e are 9
against 17: I1/I2 = 0.73529 against 2/e = 0.73576, 0.063 % low. This is the ratio the
core study drew.

## Core devices

The core is the raised-base core of the core study, with its unit devices and counts: PMOS
units of 40/5, NMOS units of 3/16, loads of 60/15, legs of 4, 4 and 6 units, bias units
of 2, 1 and 1, the tail of 4 against a diode of 4, and the sink of 9 against 17 above. One
PMOS unit carries I2/4 = 12.5 nA. Every degeneration resistor follows from its drop at
that current, and is drawn 0.35 um wide from the characterised resistance per um:

| Resistor | Drop | Value (MΩ) | Drawn length (um) |
|---|---|---|---|
| RS2, RS1 (legs of 4) | 0.25 V at 50 nA | 5.00 | 677.91 |
| RS3 (output leg of 6) | 0.25 V at 75 nA | 3.33 | 451.95 |
| RSB (4 bias units) | 0.25 V at 50 nA | 5.00 | 677.91 |
| RSR (reference) | 0.1 V at 25 nA | 4.00 | 542.335 |
| RSN (sink) | 0.1 V at 13.2 nA | 7.56 | 1024.38 |
| RLA, RLB (loads) | 0.103 V at 6.25 nA | 16.48 | 2234.32 |
| RB (holds VB) | | 8.00 | 1084.635 |
| RSU (start-up) | | 2.00 | 271.18 |

Each is one device in the schematic. The sizing would split a resistor above 5000 um into
equal pieces, and it first drew them in pieces of at most 100 um. With the loads as 23
pieces, the start-up check found the core at ss_cold, 1.8 V and a 10 us ramp on a spurious
state of the kit's behavioural resistor body: a node inside RLA at -128 V and 1.95 mA into
MLA's source junction. As single devices every corner starts. The layout will fold these
resistors, and the extracted netlist must be checked for the same hazard.

Q2 is 4 units and Q1 8, after finding 13 of the design review. The start-up (MCX 20/10,
MNX 3/16, MS1 1/1, MS4 0.42/20 and RSU) and the 22 x 22 um `cap_mim_m3_1` filter (about
1 pF) come from the start-up study (*Start-up and output filter study*). The sizing runs
no simulation of its own; it prints that count.

## Checks

| Figure | Check | Result |
|---|---|---|
| R1 | 25.85 mV over 50 nA | 517 kΩ by hand, 517.3 kΩ sized (tcltest) |
| gain | first-order hand figure | 0.44 % (simulated law) and 0.35 % (card law) from it, within 15 % |
| LSB limit | 3 ppm/K from half an LSB by hand | tcltest |
| resistor | drawn 1.41 x 100 um by hand | 0.00008 % |
| Ron | square law at 3.3 V gate | factor 0.785, within 0.6 to 1.4 |
