# Mismatch budget of the core

The single-temperature trim removes every error that is proportional to absolute
temperature, and leaves a constant error in the loop as slope. We measured how much slope
each device group of the core and the bipolars around it leave after the trim, and how much
of the loop's constant-error budget (0.25 mV sigma) each spends. The total is 0.256 mV at
tt, 2 % over the budget, and 0.26 mV at ff_hot. The MOS groups take 0.128 mV of it. The
bipolars take the rest, Q2 and Q1 of the PNP array (0.14 and 0.10 mV) and the NPN pair
(0.10 mV each). The dense core (21184 um², *vref*, "Core layout") already meets the core's
area target of 23000 um², so nothing is cut.

Every figure below is from `make study-mismatch` on 2026-12-23 (`pirefsizer study mismatch
specs/vref.spec`, 73 ngspice runs, 28 minutes on eight cores shared with a layout run). Its
tables are generated into *Mismatch budget figures* (`doc/mismatch_budget_figures.md`).

## Method

- Weights. In a copy of the emitted vref netlist a source of +1 mV, then -1 mV, is placed in
  series with the gate (or base) of the first device of one group. Each part runs at 1.8 V
  and ten temperatures from -40 to 85 C at the middle code, on the settled end of a
  transient as in the rows bench. It is trimmed at 27 C to the simulator-law target
  (1.26118 V) by scaling its PTAT part (Vref less Q3's emitter), with no LSB, so that the
  quantisation of the code does not mask small weights. The weight is the change of the
  trimmed slope (Vref at 85 C less Vref at -40 C, over 125 C and the target) per mV, from
  the two signs.
- Sigmas. 200 single devices of each group, each diode-connected at the group's unit current,
  are drawn under tt_mm (the kit draws a mismatch for every instance) and read at -40, 27
  and 85 C. Each device's offset is its voltage less the mean of the 200. The trim removes
  the part of an offset that is proportional to absolute temperature, so the sigma that
  counts is that of the constant the offset stands for after the trim, taken from the three
  temperatures.
- Shares. A group of n units has a share of slope equal to its one-device weight times the
  constant sigma times the root of n. Divided by the weight of QA's base, which is the
  loop's own input offset, the share becomes mV of constant loop error.

## Checks of the method

- The weight of QA's base is -65.0 ppm/C per mV at tt. By hand, a constant error ΔV in the
  loop moves Vref by G·ΔV at 27 C, which the trim removes there, and leaves a slope of
  G·ΔV/(300.15 K·Vref). With the bench gain of 24.6 and 1.261 V this is 65.0 ppm/C per mV.
- A 1 % longer leg resistor RS1 moves the box TC by 0.32 ppm/C at tt, against 4.8 ppm/C of
  slope sigma for MP1's offsets, since the trim removes a resistor ratio.
- MOS sigmas against the kit's area law: 0.91 mV for the 40/5 PMOS unit and 0.40 mV for the
  60/15 load, near AVT/sqrt(WL) with the 12 mV·um of the plan (0.85 and 0.40 mV). The
  constant part of a MOS offset is 99 % of it. For the NPN it is 78 %, and for the PNP
  units it is four times the offset at 27 C (0.28 against 0.07 mV), because their mismatch is
  not proportional to temperature (design review, finding 13).
- Against the 61 samples of `make rows` (2026-12-23, tt_mm, seeds 1 to 60 and 114). The
  nominal trimmed curve plus a random slope of the root-sum-square sigma (16.6 ppm/C) has a
  box TC of 17.2 ppm/C mean and 7.6 sigma. The samples show 16.2 mean and 6.7 sigma at
  1.8 V. The sigma differs by 12 % and the mean by 6 %, inside the 30 % that would call for
  an explanation. The samples are trimmed by the code, to half an LSB, and their
  resistor, switch and leakage errors are not in the weights.

## Shares at tt

| Group | units | weight of one device (ppm/C per mV) | constant sigma of one device (mV) | share of the slope (ppm/C) | share of the loop error (mV) |
|---|---|---|---|---|---|
| MP1 | 4 | -2.62 | 0.90 | 4.73 | 0.073 |
| MP2 | 4 | +1.09 | 0.91 | 1.98 | 0.030 |
| MP3 | 6 | +0.73 | 0.87 | 1.54 | 0.024 |
| MPB | 1 | +1.61 | 0.78 | 1.25 | 0.019 |
| MPT | 2 | +0.35 | 0.89 | 0.44 | 0.007 |
| MPV | 1 | -0.48 | 0.94 | 0.44 | 0.007 |
| MLA | 1 | -10.29 | 0.38 | 3.94 | 0.061 |
| MLB | 1 | +10.24 | 0.42 | 4.28 | 0.066 |
| MNS | 17 | -0.17 | 1.82 | 1.29 | 0.020 |
| MNR | 16 | +0.18 | 1.57 | 1.11 | 0.017 |
| MND | 4 | +0.36 | 1.12 | 0.81 | 0.012 |
| MNT | 4 | -0.36 | 1.21 | 0.87 | 0.013 |
| QA | 1 | -65.00 | 0.096 | 6.27 | 0.096 |
| QB | 1 | +64.99 | 0.099 | 6.43 | 0.099 |
| Q1 | 8 | +8.11 | 0.29 | 6.70 | 0.103 |
| Q2 | 4 | -16.23 | 0.28 | 9.00 | 0.139 |
| Q3 | 1 | -2.51 | 0.27 | 0.69 | 0.011 |
| MOS groups | | | | 8.29 | 0.128 |
| all | | | | 16.61 | 0.256 |

At ff_hot the weights are within 10 % of these, except those of the tail and of MPT and
MPV, which grow by about 70 %, and the total is 0.260 mV (17.0 ppm/C).

The plan's hand figure put the MOS part at 0.18 mV (MP1 and MP2 0.13, the loads 0.11, MP3
0.05, the sink mirror 0.04, MPB 0.03). Measured, MP1 and MP2 take 0.079 mV together, the
loads 0.090, MP3 0.024, the sink mirror 0.026 and MPB 0.019. MP2's weight is less than half
of MP1's, because its leg feeds Q2, whose emitter the loop compares, while MP1 feeds R1.

## The cut

Nothing is cut. The dense core is 21184 um², inside the 23000 um² target, and the budget is
already spent: the total stands 2 % over 0.25 mV, so no cut of gate area or degeneration can
be accepted under the rule that the total stays within it. The TC targets still hold on the
schematic (mean plus 3 sigma 36.4 and 38.3 ppm/C at 1.8 and 3.3 V over the 61 samples, none
above 50).

Where margin is wanted, the shares show where to spend area. The bipolars take 0.22 mV. Q2
and Q1 come first, where doubling the PNP units (the array is 1459 um² today) would
take their share from 0.17 to 0.12 mV. Next come the NPN pair and then MP1 and the loads.
The NMOS groups and the bias units together take less than 0.04 mV, so they are the
candidates for a cut if the core must give back area later.

## What was not done

- The weights were measured at tt and ff_hot only, at 1.8 V, and for the first device of
  each group, not for a device at the edge of its array.
- The offset model is a constant source at the gate, so a mismatch that changes a device's
  slope factor or its leakage at 85 C is seen only through the constant part of its
  single-device offsets.
- The resistors' own mismatch was not weighed, since the trim removes a resistor ratio. The
  switches' Ron and the trim's half LSB are in the rows bench's samples only.
