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

R3 ends at Q3's emitter in six binary segments of 1 to 32 units (one unit, 25.87 kΩ, is
the LSB: 0.319 % of the gain m·R3/R1). TRIM[k] high closes the switch across segment k and
shorts it, so code 0 gives the highest Vref and code 63 the lowest. The default spec names
six bits. How the range and LSB were chosen is in *Sizing of the resistors and the trim*.

## Schematic

`pirefsizer emit` writes `vref.sch` with the kit's symbols and netlists it with xschem. It
holds the three cells as instances of symbols the tool writes from their netlists
(`pnp_array`, `r_array`, `trim`), Q3, the raised-base core with the sized devices (one
symbol per MOS unit, every degeneration resistor one `res_xhigh_po` 0.35 um wide), the
start-up circuit and the 1 pF `cap_mim_m3_1` output filter (*Start-up and output filter
study*). Once the core runs, the start-up carries leakage only: 14.96 pA at most, at the
ff corner, 3.3 V and 85 C, from the start-up study's ammeter on the core study's netlist
with the same start-up.

`pirefsizer check` runs four invariants on the emitted netlist and stops at the first that
fails; `make` runs it. The figures below are from `make` on the default spec on 2026-12-22.

| Invariant | Result |
|---|---|
| mirror ratio I1/I2 = K/e as drawn, from the netlist, within 0.2 % | 0.73529 against 0.73576 (MPB 2 against MP1 4, MNS 9 against MNR 17, Q1 8 against Q2 4), -0.063 % |
| I1 at the peak: I2 at 0.95, 1.00 and 1.05 of VT/R1 with an ideal sink holding V(T) = V(E2), tt, 27 C | I1 37.4758, 37.5591, 37.5485 nA; dips 0.222 % and 0.028 % against the hand figures 1 - x·e^(1-x) of 0.129 % and 0.121 %; their sum 0.999 times the hand sum |
| I2·R1 = VT within 3 %, closed loop from a 100 us ramp, five process corners, 27 C, 1.8 V, mid code | 1.0098 (fs) to 1.0107 (sf); V(T) - V(E2) -0.19 to -0.25 mV; Vref 1.2139 to 1.2164 V |
| start-up from zero, five corners at their temperatures, 1.8 and 3.3 V, ramps of 10 us and 1 ms | started in all 20 runs: loop inputs within 20 mV, E2 above 0.3 V, Vref still over the last 100 us and within 2 % of the running value |

The I2·R1 figure carries the emitter-form IS ratio (x = 1.0104 from the characterisation),
so it sits about 1 % above VT at every corner.

The peak of I1 lies at about 1.019 of VT/R1 rather than at VT/R1 (a parabola through the
three points). Small runs with a plain PNP model of IS and BF only put it at 1.001, and
adding the model's recombination base current moves it to 1.011, so the kit PNP's base
current moves the peak. The check therefore takes each dip within 0.1 to 1.9 times its
hand figure, which still fails a dip of the wrong sign or of twice the hand figure, and
holds the sum of the two dips within 5 % of the hand sum, which hardly moves with the
peak's position.

## Rows on the schematic

`make rows` (`pirefsizer bench rows`) measures the rows of the table on the emitted
schematic; the figures below are from its run that ended on 2026-12-23 (182 ngspice runs, 20.6 minutes
on eight cores), generated in full into *Schematic row figures* (`doc/vref_rows_figures.md`).
Every point is the end of a transient from a supply ramp with the rated 2 pF on VREF,
checked to be a running, settled core. Each part is read once at 27 C and 1.8 V at the
middle code, and the calibration picks its code from that one reading; the part keeps the
code at every supply and temperature. The target is 1.24765 V, the Vref of least box TC of
the nominal schematic. TC is the box TC over ten temperatures from -40 to 85 C; line
regulation is the box figure over 1.8, 2.3, 2.8 and 3.3 V at the corner's temperature.

| Corner | code | TC 1.8 / 3.3 V (ppm/C) | line regulation (%/V) | Idd 3.3 V, 27 C (nA) | settling 1.8 / 3.3 V (us) | trimmed Vref (V) |
|---|---|---|---|---|---|---|
| tt | 16 | 12.5 / 10.1 | 0.068 | 240.0 | 563.6 / 615.7 | 1.24643 |
| ss_cold | 16 | 18.2 / 15.2 | 0.059 | 208.7 | 651.9 / 718.2 | 1.24629 |
| ff_hot | 16 | 9.0 / 8.0 | 0.089 | 282.8 | 466.2 / 516.3 | 1.24757 |
| sf_cold | 15 | 19.5 / 25.2 | 0.045 | 240.4 | 576.5 / 593.8 | 1.24720 |
| fs_cold | 16 | 17.1 / 14.5 | 0.049 | 239.8 | 543.0 / 638.4 | 1.24668 |

| Row | Limit | Schematic figure | State |
|---|---|---|---|
| tc | 50 ppm/C | 25.2 ppm/C (sf_cold, 3.3 V) | met on the schematic |
| tc_mc | 50 ppm/C, 30 samples | 37.7 ppm/C worst (tt_mm seeds 1 to 30, 3.3 V); none above 50 | met on the schematic |
| spread | sigma/mean 0.1667 % | 0.044 % (30 samples) | met on the schematic |
| supply_current | 300 nA | 282.8 nA (ff_hot) | met on the schematic |
| supply_current_mc | 300 nA, 30 samples | 244.9 nA worst | met on the schematic |
| line_regulation | 1.5 %/V | 0.089 %/V (ff_hot) | met on the schematic |
| line_regulation_mc | 1.5 %/V, 30 samples | 0.145 %/V worst | met on the schematic |
| settling | 500 us | 466.2 to 718.2 us; 9 of 10 corner and supply pairs over | missed |
| settling_mc | 500 us, 30 samples at 1.8 V, 27 C | 547.9 to 579.5 us; every sample over | missed |
| startup | every run | 20 of 20 (`pirefsizer check`) | met on the schematic |
| spread_untrimmed (stretch) | sigma/mean 0.667 % | 0.535 % | met on the schematic |
| psrr (stretch) | 40 dB at 1 kHz | 19.3 to 20.1 dB (`pirefsizer bench psrr`, middle code) | missed |
| noise (stretch) | | no bench: an operating point of this core, which a noise analysis needs, lands on spurious solutions of the kit's resistor | not measured |
| area | 40000 um² | no layout of vref yet | not measured |

Settling misses. The start-up study found why and recorded its attempts (*Start-up and
output filter study*): once the start-up has kicked the core, the core's own loop settles
with a time constant of 87 to 133 us, and none of ten start-up variants reached the row.
A faster loop in the core is needed, which goes back through the core study.

PSRR comes from a 10 mV, 1 kHz ripple on the supply of the running core, at each corner's
supply and temperature, generated into *PSRR figures* (`doc/vref_psrr_figures.md`); the
review of the changed core found 19 to 21 dB in decks of its own (finding 18). The
1 pF filter was kept small for settling, which is already missed.

The calibration was compared with a sweep of every code at sample 1: the reading picks code
19 (predicted 1.24776 V), and the sweep puts code 19 nearest the target (1.24753 V).

Six of the 175 runs needed a slower ramp (300 us or 1 ms) before every point showed a
running core; the kit's behavioural resistor body can leave a transient on a spurious
state (a node at -160 V was seen), and the bench retries such a run at most three times.
The rows are still to be measured after extraction, by the sign-off's own benches.

## Rated load

VREF is the top of R3 and has an output resistance of about 8.4 MΩ (R3 plus VT/I3). It
must drive no DC load: a 1 GΩ meter already pulls it 0.8 % low, and a 10 MΩ meter
collapses it. It may drive at most 2 pF beside its own filter, because the output time
constant sets the settling row. A user that needs more drives a buffer from VREF.

For the same reason, the reading that `pirefsizer calibrate` takes must come through a
buffer, or be corrected for the stated resistance of the meter.

## Cells

| Cell | Contents | State |
|---|---|---|
| `pnp_array` | Q1 (8 units) and Q2 (4 units) of `pnp_05v5_W3p40L3p40` in a common-centroid array, bases on VB, with a ring of dummies and a substrate guard ring | drawn, in sign-off |
| `r_array` | R1 (20 units) and R3 (277 fixed units and six binary trim segments of 1 to 32 units) of `res_xhigh_po`, 1.41 x 17.48 um, interdigitated in 5 rows with R1's and R3's centroids on one point, dummies at every row end and a substrate guard ring | drawn, in sign-off |
| `trim` | six `nfet_g5v0d10v5` switches (8.5 to 20 um wide, 0.5 um long), each in its own deep n-well and isolated p-well with its body on its source | drawn, in sign-off |
| core | raised-base core: Q1 and Q2 bases on VB, NPN pair on E2 and T, degenerated PMOS legs, sink | in the `vref` schematic with the sized devices; not drawn |
| start-up and filter | one-shot start-up (MCX, MNX, MS1, MS4, RSU) and a 22 x 22 um `cap_mim_m3_1` | in the `vref` schematic; not drawn |
