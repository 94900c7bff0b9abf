# PNP array and its characterisation

Q1 and Q2 of the peaking cell sit together in `pnp_array`, a common-centroid array of the
kit's `pnp_05v5_W3p40L3p40`. Q2 is U units and Q1 is K·U units, placed so that their
centroids fall on one point. The sizing takes U = 4, so with K = 2 Q1 has 8 units: the
review of the changed core found that the kit's PNP IS mismatch is not proportional to
temperature, and that 4 and 8 units bring the worst of its samples from 62 to 35 ppm/C
(design review, finding 13). The bases of the active units go to VB, which the core holds
about 0.16 V above VSS. The collector of every unit is the substrate.

## Ports

| Port | Description |
|---|---|
| E1 | emitters of Q1, K·U units in parallel |
| E2 | emitters of Q2, U units in parallel |
| VB | bases of Q1 and Q2 |
| VSS | collectors (substrate), the dummies and the guard ring |

## Layout

The units are placed by Magic's device generator at a pitch of 6.44 um, where the
collector rings of neighbouring units abut and are shared. At the cell's own 6.70 um the
rings sit 0.26 um apart, which breaks the diffusion spacing rule, and at 6.71 um the p+
implant leaves a gap. The active units fill the smallest block that holds them
symmetrically, Q2 on the innermost pairs and Q1 around them, and a full ring of dummy
units surrounds the block. When U and K are both odd, three units of each group form a
triangle, and a few dummies stay inside the block. The emitter, base and collector of
each dummy are tied to VSS on local interconnect, so LVS drops them as shorted. A p+
substrate tap ring on VSS surrounds the whole array. There is no n-well ring, because the
collector is the substrate and the cell has no supply for one.

Each row of units carries two metal2 tracks, E1 and E2, and each active emitter reaches its
own track through via1; E1 joins on a spine over the left dummy column and E2 on one over
the right. Each active base ring takes contacts to a metal1 track across its row, the
tracks join on a metal1 spine between the two middle columns, and VB leaves on metal2 at
the bottom edge.

For U = 4 and K = 2 the grid is 6 x 5 units (12 active, 18 dummies) and measures
41.30 x 34.86 um inside its guard ring; `signoff run` reports 1458.8 um² with the implant
border. The placement keeps the centroids of Q1 and Q2 on one point, which cancels linear
gradients; Q2 sits clustered at the centre, so the arrangement is not a dispersed
interleave. The centroid check reads the centres of the placed instances back from Magic
and fails when the two centroids lie more than 5 nm apart, or when the unit counts are
not U and K·U.

## Characterisation

`pirefsizer characterise specs/vref.spec` runs the PNP benches on the kit's combined
library and writes `build/vref/devices.tcl`. The figures below come from that run, for K
units against one unit (K = 2) at 50 nA in each emitter. The bench has not been changed
to the drawn U = 4, where each unit carries a quarter of that current.

| Corner | ΔVEB, -40 C | ΔVEB, 27 C | ΔVEB, 85 C | VEB at 50 nA, -40 C | 27 C | 85 C |
|---|---|---|---|---|---|---|
| tt | 14.163 mV | 18.198 mV | 21.702 mV | 0.7432 V | 0.6011 V | 0.4722 V |
| ss | 14.166 mV | 18.201 mV | 21.705 mV | 0.7436 V | 0.6015 V | 0.4724 V |
| ff | 14.159 mV | 18.195 mV | 21.700 mV | 0.7428 V | 0.6008 V | 0.4718 V |
| sf | 14.145 mV | 18.184 mV | 21.690 mV | 0.7410 V | 0.5992 V | 0.4705 V |
| fs | 14.170 mV | 18.204 mV | 21.707 mV | 0.7440 V | 0.6018 V | 0.4728 V |

The hand calculation VT·ln 2 at 27 C is 17.928 mV. The measured ΔVEB lies 1.51 % above
it, so the effective emitter-current ratio is 2.021 rather than 2. This excess is the IS
ratio term of the I2·R1 = VT budget. It is not quite proportional to temperature: it is
0.237, 0.270 and 0.305 mV at -40, 27 and 85 C, which leaves about +27 uV at -40 C and
-17 uV at 85 C that a 27 C trim will not remove. Multiplied by G ≈ 23, that belongs in
the core study's budget.

The VEB table runs from 1 nA to 10 uA in 1-2-5 steps and from -40 to 85 C in 5 C steps.
Its slope at 27 C and tt is 60.49 mV a decade between 10 and 100 nA, 1.6 % above the hand
figure VT·ln 10 = 59.55 mV. Scaled to 60 nA at -40 C it gives 0.747 V, which matches the
figure for the same device in the pirefsizer architecture, section "Core rules". The tool stops when either ΔVEB or the slope strays
more than 3 % from its hand figure.
