# Faster core loop

The raised-base core settled in 466 to 718 us after a 10 us supply ramp, against the 500 us
row. We changed the core so that its loop settles faster: the NPN pair's tail is doubled
and the sink reference halved, I2 goes from 50 to 47 nA to keep the supply current, the sink
devices are half as long, the sink reference unit MPB gets a source resistor of its own, the
load degeneration follows the tail, and the start-up lets go when the tail diode's gate NT
rises instead of the sink reference's gate NB. On the emitted schematic the changed core
settles in 214.5 to 279.2 us at the five corners and both supplies and in 231.7 to 287.6 us over the
samples, keeps the TC row on every one of 61 samples, and draws 281.3 nA at the ff corner,
3.3 V and 27 C. The loop has a phase margin of 71.5 to 73.2 degrees at every corner and supply.

## Why the old loop was slow

Three measurements on the old core (I2 = 50 nA, tail 12.5 nA, load degeneration 16.5 MΩ)
locate the slow parts.

- Loop gain, broken at PG by double injection (`pirefsizer bench loop`, run by the helper that
  wrote the bench on a clean copy of the commit before this change): DC loop gain 35.9 to
  37.3 dB, unity gain at 698 to 975 Hz, phase margin 70.7 to 72.1 degrees, the dominant pole
  at PG at 11.2 to 13.5 Hz. A single-pole loop with that crossover has a closed-loop time
  constant of 160 to 230 us.
- A small step in the running core: 0.3 nA into PG from 2.5 ms, tt, 1.8 V, 27 C. Vref reached
  35 % of its final step after 100 us and 54 % after 150 us.
- The start-up at ss_cold and 1.8 V, node by node: the start-up holds PG near 0.14 V until
  about 70 us, when NB has risen far enough for MNX to discharge X. After that the mirror node
  CB climbs from 0.3 to 0.69 V over 300 us, behind the 16.5 MΩ of MLB's degeneration, and Vref
  follows it down from a 15 % overshoot.

So the loop's crossover had to rise by about two, and the release and the mirror node had to
follow.

## Attempts

Every attempt below was run on the emitted vref schematic (real start-up, trim at the middle
code 32, 1 pF filter and the rated 2 pF load) with the rows bench's settling deck, at the five
locked corners and 1.8 and 3.3 V: ten runs each. The sizing variables were changed in the
tool's own sizing step and the schematic emitted by the tool; changes of single devices (sink
length, the gate of MNX, MPB's resistor) were made as text edits of the emitted netlist.
These runs came from exploratory scripts outside the repository, not from a command of the
tool; the chosen design was then made by the tool and every figure of "Results" comes from the
tool's benches. The supply current is at the ff corner, 3.3 V and 27 C from the rows bench's
point deck. The step figure is the share of Vref's final step reached 100 us after 0.3 nA is
switched into PG at tt, 1.8 V and 27 C.

| # | Change against the old core | Settling, 10 runs (us) | Idd ff_hot (nA) | Step at 100 us |
|---|---|---|---|---|
| 0 | none (old core) | 467.3 to 713.5 | 282.8 | 0.35 |
| 1 | tail 2 units (MPT 2) | 198.6 to 367.3 | | |
| 2 | load 20/5 | 644.0 to 897.2 | | |
| 3 | tail 2 units, load 20/5 | 386.7 to 522.7 | | |
| 4 | tail 2 units, sink reference 1 unit (MPB 1, sink 17 against 16) | 239.4 to 373.2 | 299.9 | 0.59 |
| 5 | as 4, tail 3 units | 267.7 to 383.3 | | |
| 6 | as 4, PMOS unit 20/5 | 5 of 10 did not start (3.3 V) | | |
| 7 | as 4, RSU 5, 10, 20 MΩ | 254.2 to 380.1, 280.8 to 406.4, 292.3 to 459.5 | | |
| 8 | as 4, RSU 1 MΩ | 232.4 to 371.5 | | |
| 9 | as 4, load drop 0.15 V | 242.3 to 423.2 | | |
| 10 | as 4, load 30/15 | 389.8 to 532.5 | | |
| 11 | as 4, PMOS unit 30/5 | 230.8 to 387.3 | | 0.73 |
| 12 | as 4, load 60/8, 120/15, 120/8, 30/4 | 385.8 to 522.6; 546.8 to 778.2 with 5 not started; 177.2 to 394.3; 443.1 to 593.0 | | |
| 13 | as 4, MNX on NT | 189.2 to 472.8 | | |
| 14 | as 12 (120/8), MNX on NT | 208.7 to 507.8 | | |
| 15 | tail 2 units, MPB 2 units, MNX on NT | 197.5 to 342.1 | | 0.59 |
| 16 | as 15 and as 13, MNX 3/4 | 269.9 to 382.6; 276.6 to 585.6 | | |
| 17 | as 16 (from 13), sink 3/8 | 273.8 to 406.0 | | |
| 18 | as 4, sink 3/4; the same with MNX on NT; as 4, sink 3/8; as 15, sink 3/8 | 255.7 to 389.0; 208.3 to 397.2; 195.6 to 357.5; 264.8 to 389.0 | | 0.61 (sink 3/8) |
| 19 | as 11, sink 3/8 | 250.8 to 395.5 | | 0.75 |
| 20 | tail 3 units, MPB 1, sink 3/8 | 157.0 to 267.9 | 331.5 | 0.73 |
| 21 | tail 4 units, MPB 1, sink 3/8 | 183.5 to 281.7 | 363.4 | 0.79 |
| 22 | old tail, PMOS unit 28/3.5; 20/2.5; 28/3.5 with sink 3/8 | 5 of 10 did not start; none started; 5 of 10 did not start | 282.9; 282.4 | 0.66, with a 10 % overshoot |
| 23 | as 4 with sink 3/8, I2 45, 47, 48 nA | 221.6 to 400.3; 212.1 to 381.8; 206.0 to 373.7 | 269.6; 281.7; 287.8 | |
| 24 | as 23 at 47 nA, MNX on NT | 202.3 to 368.8 | 281.7 | 0.57 |
| 25 | as 23 at 47 nA, sink 3/4; RSU 5 MΩ; RSU 1 MΩ | 271.8 to 415.6; 212.9 to 389.5; 206.2 to 378.4 | | |
| 26 | as 24, MPB on its own source resistor (chosen) | 202.8 to 363.8 | 284.9 | |

What the attempts show:

- The tail is the lever that works: the pair's gm doubles and the loop's crossover with it.
  It is also the expensive one. The NPN base currents are a large share of the collector
  current at these levels, they load E2 and T, and the loop answers by raising every leg. One
  more tail unit cost about 32 nA at the ff corner, twice its own current (attempts 4, 20
  and 21). I2 of 47 nA brings the current back to where it was (attempt 23).
- Smaller gates on PG or CB made settling slower or stopped the start-up at 3.3 V (attempts
  2, 6, 10, 22). PMOS units of 28/3.5 did speed up the small step, but with a 10 % overshoot,
  and the one-shot start-up no longer started them at 3.3 V. We did not pursue why.
- With one sink reference unit, the reference gate NB charges at half the rate, which slowed
  the release at the cold corners (attempt 13 against 15). The sink devices at half the length
  (3/8) give NB back its speed (attempt 18).
- Releasing on NT lets the start-up go as soon as the bias units carry current; at 3.3 V it
  cuts the overshoot (attempt 24). A stronger MNX released too early and left a slow approach
  from below (attempt 16).
- The kick's strength (RSU) matters little near 2 MΩ (attempts 7, 8, 25).

Attempt 26 adds the fix of finding 22 of the design review: on the source it shared with the
tail and VB units, MPB's threshold mismatch was the largest constant term after the trim.

## The changed core

| Item | Old core | Changed core |
|---|---|---|
| I2 at tt, 27 C | 50 nA | 47 nA (R1 550.3 kΩ, unit current 11.75 nA) |
| tail MPT | 1 unit, 12.5 nA | 2 units, 23.5 nA |
| sink reference MPB | 2 units on the shared source SB | 1 unit on its own 21.3 MΩ source resistor RSPB |
| tail and VB units on SB | MPT, MPV and MPB, RSB 5.0 MΩ | MPT and MPV, RSB 7.09 MΩ |
| sink MNS against MNR | 9 against 17 units of 3/16 | 17 against 16 units of 3/8, both degenerated by 0.1 V |
| load degeneration RLA, RLB | 16.5 MΩ | 8.77 MΩ (0.103 V at half the tail) |
| start-up release | MNX gate on NB | MNX gate on NT |

The drawn ratio I1/I2 is 1 - (1/4)(17/16) = 0.734375 against K/e = 0.735759, 0.19 % low, inside
the 0.2 % of the mirror-ratio invariant. The NPN base current taken from T moves the effective
ratio further (finding 26), which is a proportional error that the trim removes.

## Results

Every figure in this section is from the tool on the changed core, on 2026-12-23:
`pirefsizer check` (invariants), `pirefsizer bench rows` (rows, generated into *Schematic row
figures*), `pirefsizer bench psrr` (*PSRR figures*), `pirefsizer bench loop` (*Loop gain
figures*), `pirefsizer bench smallsignal` (*Small-signal figures*) and `pirefsizer study core
specs/vref.spec raised_fast` (*Core study figures* of that run), except where a paragraph
names an exploratory run.

| Corner | code | TC 1.8 / 3.3 V (ppm/C) | line regulation (%/V) | Idd 3.3 V, 27 C (nA) | settling 1.8 / 3.3 V (us) |
|---|---|---|---|---|---|
| tt | 13 | 9.5 / 10.1 | 0.038 | 235.6 | 265.5 / 245.1 |
| ss_cold | 13 | 12.3 / 11.6 | 0.016 | 210.7 | 265.1 / 279.2 |
| ff_hot | 15 | 22.0 / 17.3 | 0.057 | 281.3 | 260.1 / 214.5 |
| sf_cold | 12 | 16.6 / 22.1 | 0.023 | 238.5 | 227.1 / 257.9 |
| fs_cold | 13 | 12.8 / 9.8 | 0.029 | 237.5 | 242.7 / 247.6 |

Over the 61 tt_mm samples (seeds 1 to 60 and 114), each calibrated once at 27 C and 1.8 V:

| Figure | worst | mean | sigma | mean + 3 sigma |
|---|---|---|---|---|
| TC at 1.8 V (ppm/C) | 43.0 (seed 26) | 16.2 | 7.0 | 37.3 |
| TC at 3.3 V (ppm/C) | 40.0 (seed 14) | 16.8 | 7.2 | 38.3 |
| line regulation (%/V) | 0.141 | 0.055 | 0.032 | 0.152 |
| Idd at 3.3 V, 27 C (nA) | 248.1 | 237.2 | 3.9 | 248.9 |
| settling at 1.8 V, 27 C (us) | 287.6 (seed 22) | 263.9 | 11.4 | 298.0 |

The trimmed spread is 0.045 % (sigma/mean) and the untrimmed 0.623 %. The reviewer's seed 114,
which failed the TC row on the old core before the PNP units were enlarged, gives 11.1 / 9.0
ppm/C. Seven of the 61 samples needed the second, slower ramp before every point showed a
running core; none needed the third. The rows run took 275 ngspice runs.

For comparison, the old core over seeds 1 to 30 gave a worst TC of 37.7 ppm/C and settled in
547.9 to 579.5 us; over 31 other seeds the review found a worst of 46.7 ppm/C and a sigma of
9.2 ppm/C.

| Target on the schematic | Figure | State |
|---|---|---|
| settling at most 400 us at every corner, supply and sample | 214.5 to 279.2 us at the corners, 231.7 to 287.6 us over the samples | met |
| TC after trim, mean plus 3 sigma at most 45 ppm/C, no sample above 50 | mean plus 3 sigma 37.3 ppm/C at 1.8 V and 38.3 at 3.3 V; worst 43.0 (seed 26, 1.8 V); none above 50 | met |
| supply current at most 290 nA at ff_hot | 281.3 nA | met |
| phase margin at least 45 degrees at every corner | 71.5 to 73.2 degrees | met |
| 0.1 V across every current source at 1.8 V | 0.110 V across the tail MNT at fs_cold, -40 C (core study) | met, by 10 mV |
| start-up 20 of 20 | 20 of 20 (`pirefsizer check`) | met |

### Loop gain

| Corner | DC loop gain (dB) | unity gain (Hz) | phase margin (deg) | pole at PG (Hz) | pole at CB (kHz) |
|---|---|---|---|---|---|
| tt | 36.4 / 36.5 | 1510 / 1530 | 72.0 / 72.0 | 23.1 / 23.3 | 7.05 / 7.13 |
| ss_cold | 35.8 / 35.9 | 1310 / 1330 | 72.7 / 72.7 | 21.3 / 21.4 | 6.09 / 6.18 |
| ff_hot | 37.2 / 37.3 | 1780 / 1800 | 71.6 / 71.5 | 24.7 / 24.9 | 8.34 / 8.41 |
| sf_cold | 37.0 / 37.2 | 1500 / 1520 | 73.2 / 73.2 | 21.3 / 21.3 | 7.13 / 7.19 |
| fs_cold | 36.8 / 36.9 | 1440 / 1460 | 72.8 / 72.8 | 21.0 / 21.2 | 6.93 / 7.02 |

Each cell gives 1.8 / 3.3 V. The node at PG carries 2.8 pF behind 2.3 to 2.7 GΩ, the node at
CB 1.4 pF behind 12.7 to 15.9 MΩ. The dominant pole was compared with a hand figure at tt and
1.8 V: XQA carries 10.92 nA, so gm = Ic/VT = 0.422 uS, the forward gain from the PMOS gates to
the pair's inputs is 0.0673 V/V, and gm times that over 2π·2.79 pF is 1619 Hz of
gain-bandwidth; over the DC loop gain of 66.2 that is a pole at 24.5 Hz, against 23.1 Hz from
the loop gain (0.94 of the hand figure).

### Settling budget

The crossover of 1.31 to 1.80 kHz with the second pole at CB (6.1 to 8.4 kHz) gives a
slowest closed-loop pole with a time constant of about 74 us at tt (the roots of
s² + p2·s + ωu·p2). In the small step of "Why the old loop was slow", the changed core reached
57 % of its final step after 100 us, 79 % after 150 us and 91 % after 200 us, an e-fold of
about 60 us in the last part. The 0.5 % band then needs about 5.3 time constants, 320 to
390 us, from a start that is far off. The start-up's release sets where the approach starts:
at ss_cold and 3.3 V the core overshoots to about twice its final Vref before the loop pulls it
back, at 1.8 V by about 18 % (node probes of the chosen design, exploratory). The measured settling (214.5 to 287.6 us) is shorter than the
full 5.3 time constants because the large-signal part of the approach is faster than the
linear one. The budget left for extraction is the 500 us row less the worst figure, 287.6 us:
about 212 us.

### PSRR and noise

PSRR at 1 kHz from an AC analysis at the middle code is 24.3 to 25.1 dB at the five corners
(23.5 to 24.1 dB at code 0). At tt the 10 mV ripple transient of `pirefsizer bench psrr` gives
24.63 dB against 24.64 dB from AC. The stretch row asks 40 dB. The old core gave 19.3 to
20.1 dB with the transient bench, so the faster loop gains about 5 dB at 1 kHz.

Output noise from 0.1 to 10 Hz is 821 to 1421 uV rms at code 0 and 751 to 1294 uV rms at the
middle code, the largest at sf_cold. The five largest contributors at every corner are the
four units of Q2 and one unit of Q1, by the 1/f noise of their base currents: this noise
enters at the high-impedance base node VB (RB is 8 MΩ) and reaches Vref through the PTAT
gain. The kit's `res_xhigh_po` body is noiseless in this ngspice, so no resistor's thermal
noise is counted. A closed trim switch can show negative thermal noise in this kit, so the
figure that counts is taken at code 0, with every switch open, and any device below zero
fails the bench; none showed at either code. The stretch row has no limit.

### Core study of the changed core

The changed core was run as the core study's candidate `raised_fast` (53 runs, ideal
start-up and emulated trim, seeds 1 to 30), with MPB on its own resistor as drawn. Its
figures are in the generated *Core study figures* of the run of `raised_fast` alone
(2026-12-23), beside the old core's:

| Figure | raised_base (old) | raised_fast |
|---|---|---|
| box TC nominal, 1.8 / 3.3 V (ppm/C) | 14.2 / 14.2 | 10.8 / 11.0 |
| worst TC after trim, 30 samples, 1.8 / 3.3 V (ppm/C) | 46.5 / 48.4 | 30.9 / 27.6 |
| least headroom at 1.8 V | MNT 0.146 V, fs_cold, -40 C | MNT 0.110 V, fs_cold, -40 C |
| supply current at ff_hot, 3.3 V, 27 C (nA) | 281.5 | 282.2 |
| MOS offset budget, sigma of Vref / TC | 3.56 mV / 9.5 ppm/C | 3.10 mV / 8.1 ppm/C |
| area estimate with 25 % (um²) | 34900 | 37437 |

The study's raised_base still has PNP units of 1 and 2, so its TC column predates the
4 and 8 units of the drawn array. A run of the same candidate before MPB had its own
resistor (exploratory, same command on the earlier netlist) gave 35.9 / 37.6 ppm/C, with MPB
the largest MOS term (8.0 ppm/C of sigma); with its own resistor MPB's term is 1.4 ppm/C, and
the largest are now MP1 (4.4) and the loads MLA and MLB (4.0 and 4.1). The resistor adds
about 3200 um² to the estimate, which is 37437 um² against the 40000 um² row before any
layout exists.

## MN6

The specification names a cascode MN6 and the fault "MN6 replaced by a short: line
regulation fails". In the paper MN6 holds the drain of one input device, which would
otherwise follow VDD. We looked for a node of the changed core where an NMOS cascode would
do that job for line regulation or PSRR.

In the changed core no drain that sets I2 or I3 follows VDD: the legs end at E2, T and VREF,
the sink at E1, the bias units at NB, NT and VB, the tail at TL. The nodes that do follow VDD
are the sources of the PMOS legs (VDD less 0.25 V) and the PMOS gate nodes PG and CB, which
are the NPN pair's collectors. An NMOS cannot cascode a PMOS leg from below, so the only place
for an NMOS cascode is between an NPN collector and PG or CB. Three attempts were recorded:

| # | Attempt | Line regulation, five corners (%/V) | PSRR at 1 kHz, 1.8 V (dB) |
|---|---|---|---|
| 1 | the core study's common-gate core, with MN6 and its matched cascode as in the paper; MN6 shorted | 1.666 at sf_cold and -40 C only, below 1.5 at the other four corners (1.395 at worst) | not run |
| 2 | changed core with matched NMOS cascodes on both NPN collectors (20/1 and 60/1), gates on VREF, the only fixed node high enough | 0.037 to 0.106 (20/1), 0.038 to 0.113 (60/1), against 0.031 to 0.067 without | 20.5 to 23.8, against 23.6 to 24.7 without |
| 3 | changed core with one cascode on QB's collector only, the paper's arrangement without a partner | 0.40 to 0.58, and at ss_cold and 3.3 V a run held Vref at 4.49 V on a spurious state | 22.3 to 26.2 |

Attempts 2 and 3 were run from exploratory scripts with the rows bench's points and PSRR
decks on the core of attempt 24 above, before MPB had its own resistor, at the middle code.
The cascodes make line regulation and PSRR worse, not better. The pair's collectors both
follow VDD by the same amount, so the Early effect of QA and QB cancels, and at 1.8 V and
-40 C PG sits only 0.36 V below E2, so a cascode pushes QA towards saturation. Without any
cascode the changed core already holds line regulation at 0.016 to 0.057 %/V at the five corners and at most 0.141 %/V over the samples, at least ten
times inside the row, so a short across a cascode could never fail line regulation.

The changed core therefore has no MN6. The fault stays on the open list as unmet, with this
analysis and the three attempts. No other fault is counted in its place.
