# Start-up and output filter study

The raised-base core (*Core study*, "Chosen core") gets a start-up that works as a one-shot. It
is built from kit devices only and draws nothing once the core runs. The output gets a 1 pF MIM
filter capacitor. Every supply ramp from zero at the five locked corners, at 1.8 and 3.3 V, with
ramps of 10 us and 1 ms, starts the core. The tail node stays within the supplies. Settling
misses the 500 us row: the worst case is 718.6 us (ss_cold, 3.3 V). The start-up is not what
limits it. Once the core is near its operating point, its own loop settles with a time constant
of 87 to 133 us, and no start-up we tried brings it within the row (see "Attempts").

## Circuit

Node X rises with VDD during the ramp. It is coupled by MCX, a PMOS with its gate on VDD and its
source, drain and well on X, which works as an accumulation capacitor. While X is high:

- MS1 and RSU draw current from PG, so the core leaves its zero-current state;
- MS4 holds the tail node TL, which otherwise floats above VDD while both NPNs are off
  (review finding 20).

MNX is one more unit on NB, the gate of the sink reference. It discharges X as soon as the core
carries current, and MS1 and MS4 then turn off. After that, X sits at VSS, MNX is in triode with
no current, and MCX carries no DC. The only current left is the leakage of MS1 and MS4.

In the vref schematic MNX now sits on NT, the tail diode's gate, since the core was changed for
a faster loop (*Faster core loop*). This study was run before that change, on the old core, and
was not rerun.

| Device | Kind | Size | Between |
|---|---|---|---|
| MCX | `pfet_g5v0d10v5` | 20/10 | gate VDD; source, drain and well X |
| MNX | `nfet_g5v0d10v5` | 3/16 (one sink unit) | X to VSS, gate NB |
| MS1 | `nfet_g5v0d10v5` | 1/1 | PG to SU, gate X |
| RSU | `res_xhigh_po` | 2 MΩ, 0.35 um | SU to VSS |
| MS4 | `nfet_g5v0d10v5` | 0.42/20 | TL to VSS, gate X |
| CF | `cap_mim_m3_1` | 22 x 22 um (0.98 pF) | VREF to VSS |

The start-up devices take 563 um² drawn, or 704 um² with 25 % for wiring and rings, on the core
study's footprints. The filter is in metal 3 and 4 and can sit over other devices.

The netlist is `study/startup/raised_base_startup.sp`. It is the core's netlist with the ideal
stand-in replaced. It has one more port, VSU, where every start-up device returns to VSS. The
testbench ties VSU to VSS through an ammeter, so the start-up's own current is read directly.
Its sizes are in `study/startup/raised_base_startup.tcl`.

## Filter

VREF has about 8.35 MΩ of output resistance (review finding 11). The filter and the 2 pF rated
load together set a pole at 8.35 MΩ x 2.98 pF, or 25 us. Because the settling row is the
binding one and is already missed, we kept the capacitor small. Settling grows by about 20 us
per pF (attempt 7), and 1 pF still sets the output corner at 19 kHz when no load is fitted. At that rate, the
20 pF that would reach 30 dB of PSRR (finding 18) would cost some 400 us of settling, so that stretch
row stays open.

## Results

The figures were made by `::pirefsizer::startup_study::main` on `specs/vref.spec`, the
procedure behind `pirefsizer study startup`. It writes `build/vref/study_startup/report.md` and
makes 31 ngspice runs, three at a time, in 9 s:

- one run for each corner, supply and ramp;
- one run of the core study's stand-in deck for each corner and supply, which gives the level a
  started core must reach;
- one run of the ff process at 27 C and 3.3 V for the supply current row.

Every run is a transient with gear integration, reltol 1e-4 and a 5 us largest step. It runs to
2 ms for the 10 us ramp and to 3 ms for the 1 ms ramp.

A run counts as started when all of the following hold at its end:

- Vref is within 0.5 % of the stand-in's level;
- |V(T) - V(E2)| is below 20 mV;
- Vref moved by less than 0.05 % over the last 100 us.

Settling is measured from the start of the 10 us ramp to the last entry into 0.5 % of the final
Vref, interpolated between points. The waveform must hold within 0.05 % over its last 100 us,
or it counts as not settled.

| Corner | Supply (V) | Settling, 10 us ramp (us) | Started, 10 us | Started, 1 ms | Least PG - E2 (V) | Start-up current, running (pA) |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 | 560.9 | yes | yes | -0.569 | 1.04 |
| tt, 27 C | 3.3 | 611.7 | yes | yes | -0.595 | 2.58 |
| ss_cold, -40 C | 1.8 | 647.3 | yes | yes | -0.727 | 0.69 |
| ss_cold, -40 C | 3.3 | 718.6 | yes | yes | -0.751 | 2.20 |
| ff_hot, 85 C | 1.8 | 467.0 | yes | yes | -0.435 | 11.99 |
| ff_hot, 85 C | 3.3 | 510.7 | yes | yes | -0.461 | 14.96 |
| sf_cold, -40 C | 1.8 | 576.5 | yes | yes | -0.725 | 0.70 |
| sf_cold, -40 C | 3.3 | 593.4 | yes | yes | -0.749 | 2.21 |
| fs_cold, -40 C | 1.8 | 536.7 | yes | yes | -0.729 | 0.80 |
| fs_cold, -40 C | 3.3 | 637.5 | yes | yes | -0.750 | 2.30 |

| Row | Figure | Limit | State |
|---|---|---|---|
| settling | 718.6 us, ss_cold at 3.3 V | 500 us | missed at 9 of 10 corner and supply pairs |
| startup | 20 of 20 runs started | every run | met |
| TL within the supplies | never above VDD, at most 3.6 mV below VSS (sf_cold, 1.8 V) | 50 mV | met |
| start-up current, running | 14.96 pA at most (ff_hot, 3.3 V, 85 C) | leakage only, checked against 1 nA | met |
| supply current, ff process, 3.3 V, 27 C | 282.0 nA, of which 2.9 pA in the start-up | 300 nA | met |

The running current of the start-up is leakage, including the simulator's gmin. At ff_hot and
3.3 V, a separate read of the same deck gives 21.3 uV across RSU, which is 10.7 pA through MS1.
The remaining 4.3 pA flows in MS4, from TL at 0.2 V, and in MNX. These two were not read
apart. X ends at -20 pV. The supply current
is 0.5 nA above the core study's 281.5 nA, but the ammeter puts only 2.9 pA of it in the
start-up. The difference comes from the hold and the tolerances: 2 ms at reltol 1e-4 here,
against 3 ms at 1e-5 in the core study.

The start-up does not keep PG near E2. PG still falls 0.43 to 0.75 V below E2 for a moment,
because once the kick has started the core, its own positive feedback carries PG down before
R1 balances the loop. A floor on PG that could hold against this made settling slower
(attempts 2 to 4), so we set no limit on PG - E2 and report the figure only.

## Why settling misses

Near its operating point, the core's loop moves PG (the gates of 18 PMOS units, about 7 pF)
with the NPN pair's share of a 12.5 nA tail. A 10 % error in the leg current shows as only a
few mV between T and E2. The mirror node CB has about 4 pF behind the 16.5 MΩ degeneration of
MLB. Together these give a slow final approach. From the 2 % to the 0.5 % crossing, every run
took 87 to 133 us per e-fold (the runs of attempt 4). A start-up can only set the error that this
approach starts from, and in every attempt the core overshot by itself once the kick had
started it. The figures
above are the best we reached.

Settling needs a faster loop in the core, which is outside this study. In exploratory runs,
which are not part of the tool, halving RLA and RLB to 8 MΩ brought the worst case to 610 us.
A tail of twice the current, on the start-up of attempt 4, brought tt and ss_cold to 466 and
584 us at 1.8 V and to 595 and 732 us at 3.3 V, against 684, 862, 645 and 763 us without it.
It also added about 15 nA of supply current at tt. A tail of four times broke the operating point at
1.8 V. Any change to the loads or the tail must be run again through the core study's TC and
mismatch figures.

## Attempts

Attempts 0 to 9 were run from exploratory scripts under /tmp, not by the tool. They used the same
testbench: 10 us ramp, 2 pF load, the same transient settings, runs to 1.5 ms. Settling there is
the time of the last point outside 0.5 % of the last value, without interpolation. The chosen
design in that setup gave 717.9 us, against 718.6 us from the tool. Unless a range is given, a
figure is the worst of the ten corner and supply pairs.

| # | Start-up | Filter | Settling (us) | Notes |
|---|---|---|---|---|
| 0 | ideal stand-in of the core study | 2.9 pF | 1019 (ff_hot, 3.3 V) to 1451 (ss_cold, 1.8 V), 3 runs | reproduces review finding 12 |
| 1 | one-shot X, MS1 with 20 MΩ from PG | 2.9 pF | 366 to 882 | TL up to 1.37 V above VDD (sf_cold, 1.8 V) |
| 2 | as 1, with PG pulled through an NMOS switch to a replica diode (0.42/20) | 2.9 pF | 474 to 1467 | |
| 3 | as 2, with CB switched to the same diode | 2.9 pF | fs_cold at 3.3 V did not start (Vref 0.042 V) | the NMOS switches lose their drive through body effect at nodes that follow VDD |
| 4 | replica diode on PG enabled by a PMOS at VDD, CB drawn through 60 MΩ, MS4 on TL | 2.9 pF | 555 to 907 | 18 variants (RSU 20 to 80 MΩ, CB resistor 60 to 400 MΩ, diode L 8 and 20 um) at 1 pF: best worst 860 |
| 5 | as 1 with MS4, plus a helper NPN pair on E2 and T enabled by a second, slower one-shot | 1 pF | 661 at best (ss_cold, 1.8 V), others 695 to 1491 | single runs as short as 148 us, but unsteady across corners; the helper's base currents moved Vref by 7 % while it was on |
| 6 | as 1 with MS4 (chosen), RSU 40, 20, 10, 5, 2, 0.5 MΩ | 1 pF | 900, 774, 738, 727, 718, 709 | 2 MΩ chosen; going lower gains 9 us and costs kick current |
| 7 | chosen, filter 1 x 1, 22 x 22, 38 x 38, 50 x 50 um | as stated | 697, 718, 753, 795 | |
| 8 | chosen, with an ideal 1 pF from PG to VDD, CB to VDD, CB to PG, PG to VSS | 1 pF | 752, 1445, 1251, 748 | 4 pF is slower still, 1351 to 1478 |
| 9 | chosen, core changed: RLA and RLB 8 MΩ / MLA and MLB 30/15 / both | 1 pF | 610 / 746 / 819 | outside this study's files |
