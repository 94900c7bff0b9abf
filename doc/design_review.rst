Design review findings
======================

The plan of the reference was reviewed before design work began. Each finding below
carries its failing case, how serious it is, the fix taken into the plan (or why there
is none), the test or run that must cover it, and its state. A finding stays open until
the work that covers it has landed and run. Findings 1 to 10 come from the first review
of the plan, which worked its cases in small ngspice decks on stand-in cores. Finding 11
comes from a second reading of the plan and the specification, and was then simulated
here on the output branch alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - The T-leg PMOS drain followed VDD through the level shift while the other legs
       sat at fixed nodes. Stand-in core at tt and 27 C: Vref moved from 1.19 V at
       1.8 V to 1.37 V at 3.3 V (about 10 %/V), and the PTAT slope differed between
       supplies, so the tc row also failed at 3.3 V.
     - blocker
     - Every leg whose ratio sets I2 or I3 sees the same drain voltage, independent of
       VDD (a common drain level or matched cascodes).
     - Core study: VDD sweep from 1.8 to 3.3 V at five corners and three temperatures,
       on the schematic. Run (*Core study*, "Results"): the chosen raised-base core
       reaches 0.078 %/V at worst, the common-gate core 0.342 %/V. The line bench on the
       extracted netlist is still to come. Run on the emitted schematic (*vref*, "Rows on
       the schematic"): 0.045 to 0.089 %/V at the five corners, 0.145 %/V at worst over
       30 samples.
     - run on the schematic; open until extraction
   * - 2
     - MOS threshold mismatch gives a nearly constant error (about ΔVth/n) that the
       27 C trim cannot remove. 1 mV on the E2-leg PMOS left 105 ppm/C after trim.
       Meeting the budget at AVT = 12 mV·um needs about 17000 um² per leg.
     - blocker
     - Ratios that set I2 and I3 are made by matched resistors or bipolars, whose
       errors scale with T and are trimmed. The constant part must total σ ≤ 0.25 mV,
       budgeted with weights taken from simulation.
     - Core study: 30 tt_mm samples of the core at 1.8 and 3.3 V, TC after the 27 C
       trim for every sample. Run (*Core study*, "Results"): the raised-base core holds
       all 60 sample and supply pairs, worst 48.4 ppm/C, with a MOS budget of 9.5 ppm/C
       of sigma; the common-gate core fails 13 of 60 (worst 143 ppm/C). The trim there
       is emulated, so the tc_mc bench on the extracted netlist decides. Run on the emitted
       schematic with the real trim and calibration (*vref*, "Rows on the schematic"):
       37.7 ppm/C at worst over seeds 1 to 30, none above 50.
     - run on the schematic; open until extraction
   * - 3
     - Trim switches in weak inversion at 1.8 V and -40 C. An nfet 20/0.5 with its body
       at VSS showed 3.2 MΩ (ss) and 12.8 MΩ (fs) at a 0.9 V channel, and code 11111
       dropped 16.8 mV at fs_cold.
     - serious
     - Segments sit at the Q3 end, each switch in its own isolated p-well with its body
       on the segment's lower node, sized from Ron at fs_cold and 1.8 V at the highest
       segment node, below a stated share of the LSB.
     - Trim bench at ss_cold and fs_cold, 1.8 V, codes 00000 and 11111. Run
       (*Sizing of the resistors and the trim*, "Trim bench"): with six bits, each switch
       is sized at its own highest source node and held to 25 % of the LSB at 1.8 V and
       -40 C. The worst is 23.1 % (fs_cold, the top switch alone at 0.795 V); at code 63
       the closed switches move Vref by 1.51 mV between 1.8 and 3.3 V (fs_cold). The
       bench runs on the cells' netlists with an ideal output current.
     - run on the cell netlists; open until extraction
   * - 4
     - I2·R1 = VT within 2 % fails on a correct design. The diode-side pair device sat
       at VDS = VGS and the MN6 side at 0.18 V (1.4 mV offset), and the emitter-form IS
       ratio of one to two units put ΔVEB 1.5 % above VT. The stand-in read 1.05.
     - serious
     - A matched cascode on the E2 side shares MN6's gate. The tolerance is 3 %, with
       its budget: IS ratio term, systematic offset ≤ 0.26 mV, ratio rounding 0.2 %.
     - ``pirefsizer check`` at five corners, with a tcltest case just past the
       tolerance. The IS ratio term is now measured by ``pirefsizer characterise``.
       Run (*vref*, "Schematic"): on the emitted raised-base schematic I2·R1/VT is
       1.0098 to 1.0107 at the five process corners (27 C, 1.8 V), V(T) - V(E2) -0.19
       to -0.25 mV. The matched-cascode fix belongs to the common-gate core, which was
       not chosen.
     - run on the schematic; open until extraction
   * - 5
     - The MN6-short fault is caught by a hair at most. With finding 1 fixed, line
       regulation with MN6 shorted was 1.12 (tt), 1.43 (ss_cold), 1.23 (fs_cold), 1.55
       (sf_cold) and 0.97 %/V (ff_hot) against a row of 1.5 %/V.
     - serious
     - The faulted netlist is simulated at all five corners once the core is chosen.
       If the row does not fail with margin, the fault entry stays and is listed as a
       miss. The design is not changed to make the fault visible.
     - The fault entry and its listed outcome. Run (*Core study*): the common-gate core
       with MN6 shorted reaches 1.666 %/V at sf_cold and -40 C and stays below 1.5 %/V at
       the other four corners (1.395 at worst), as the review found. The chosen core has
       no MN6. Run (*Faster core loop*, "MN6"): the changed core has no node where an NMOS
       cascode holds a drain that follows VDD; matched cascodes on both NPN collectors and
       a single one on QB's collector made line regulation and PSRR worse, so a short
       across one could not fail line regulation. The fault stays open and unmet; no other
       fault stands in for it.
     - open, unmet
   * - 6
     - An open-loop peak bench cannot show a peak: with the loop opened, I1 rises
       monotonically with I2 (34.3, 36.8, 39.3 nA). The true dip at ±5 % is 0.12 %,
       about 46 pA, close to ngspice's default tolerance.
     - serious
     - The bench forces equal I2 into E2 and T and holds V(T) = V(E2) with an ideal
       high-gain element, at reltol 1e-6 and abstol 1e-15. The ideal elements live in
       this bench only.
     - ``pirefsizer check``, with the hand calculation of x·e^(1-x) at 0.95 and 1.05.
       Run (*vref*, "Schematic"): with the drawn Q1 (8 units), Q2 (4) and R1 at tt and
       27 C, I1 is 37.4758, 37.5591 and 37.5485 nA at 0.95, 1.00 and 1.05 of VT/R1, so
       both ends are lower. The hand dips are 0.129 % and 0.121 % (x·e^(1-x) is 0.998708
       at 0.95, so the 0.12 % above is slightly low); the bench's are 0.222 % and 0.028 %,
       because the kit PNP's base current moves the peak to about 1.019 of VT/R1. Their sum
       is 0.999 times the hand sum. Other corners are not run.
     - run at tt; open until the other corners
   * - 7
     - Calibrating inside each run trims at that run's supply. A part trimmed at 1.8 V
       and run at 3.3 V gains about 50 ppm/C of tilt at 1.0 %/V line regulation, which
       a retrim at 3.3 V hides.
     - serious
     - Every bench reads once at 1.8 V and 27 C, picks the code, then measures at its
       own supply and temperatures with that one code.
     - tc and line benches; the calibration tcltest case. The core study already reads
       its emulated trim once at 1.8 V and 27 C and keeps it at 3.3 V (worst 48.4 ppm/C
       at 3.3 V for the chosen core). Run on the emitted schematic (*vref*, "Rows on the
       schematic"): every part is read once at 27 C and 1.8 V, keeps its code at 3.3 V and
       at every temperature, and reaches at most 25.2 ppm/C at the corners and 37.7 ppm/C
       over 30 samples; at sample 1 the code picked from the reading is the one a sweep of
       all 64 codes puts nearest the target. The ``calibrate`` command itself is not
       written yet.
     - run on the schematic; open until the calibrate command and extraction
   * - 8
     - At the low-resistance corner the sheet resistance falls from 2000 to 1700 Ω/sq,
       so every current rises by 17.6 % (not 15 %), to 241 nA before any supply
       dependence, and to about 295 nA with finding 1's supply dependence.
     - minor
     - The current budget is redone at 3.3 V with the chosen core's simulated supply
       dependence.
     - op bench, supply_current row at ff_hot. Core study: the chosen core draws 281.5 nA
       at ff_hot, 3.3 V and 27 C (239.0 nA at tt), with 0.07 %/V of line regulation, so
       the supply dependence adds little. Start-up and trim are not in that figure. Run
       on the emitted schematic with the start-up and trim (*vref*, "Rows on the
       schematic"): 282.8 nA at ff_hot, 3.3 V and 27 C.
     - run on the schematic; open until extraction
   * - 9
     - The VEB3 bench needs m, I2 and the switch sizes, which only sizing produces.
     - minor
     - Characterisation writes tables (VEB over current and temperature, Ron over VGS
       and corners) and sizing interpolates. The sized Q3 law is rerun after sizing.
     - Characterisation tcltest cases against a hand log formula. The PNP VEB table,
       the resistor, MOS and switch Ron tables and their lookups are in place, each with
       tcltest cases; ``pirefsizer size`` interpolates them. The sized Q3 law is rerun by
       the trim bench over -40 to 85 C and stays within 0.36 mV of the sizing's curve
       (*Sizing of the resistors and the trim*, "Q3 law").
     - closed
   * - 10
     - The R3-width fault at 0.69 um halves to 0.345 um, below Magic's 0.35 um minimum
       for this resistor, so the faulted layout cannot be built.
     - minor
     - First fix, since withdrawn: R3 drawn 1.41 um wide so that the halved width
       (0.69 um) exists. It made the design larger for the sake of a fault (finding 32).
       R1 and R3 are drawn 0.69 um wide again, and the fault draws the kit's 0.35 um, 1.4 %
       from an exact half and the nearest width the kit draws.
     - Build of the fault entry. ``r_array`` is drawn and signed off with 0.69 um units
       (4908 um²). The array generator draws one width for every unit and refuses 0.35 um,
       whose 0.56 um pitch holds no two metal1 fingers, so the faulted array (R3 at
       0.35 um beside R1 at 0.69 um) needs a width for each string first. The fault patch
       and its two entries wait for the sign-off tc bench.
     - open until the fault entry is built
   * - 11
     - VREF has about 8.35 MΩ of output resistance and no rated load. A 1 GΩ meter
       reads 0.83 % (10 mV) low, so ``calibrate`` would add 10 mV of PTAT voltage and
       the unloaded part would run 0.8 % high with extra slope. A 10 MΩ meter collapses
       the output. A 10 pF load beside the 5 pF filter stretches settling to 0.5 %
       beyond the 500 us row. Every bench reads an unloaded node, so no row shows it.
     - serious
     - The block description rates the load: no DC load and at most 2 pF. The settling
       bench will carry that capacitance, and ``calibrate`` will take only a buffered
       reading (or one corrected for a stated meter resistance).
     - The output-branch run below, the settling bench with the rated load, and a
       calibration tcltest case with a loaded reading. The latter two are pending.
     - open

Output-branch run for finding 11
--------------------------------

``ngspice -b study/load/output_load.sp`` runs the output branch alone at tt and 27 C:
the kit's ``pnp_05v5_W3p40L3p40`` as Q3 and an 8 MΩ ``res_xhigh_po`` (1.41 um wide) as
R3, fed by an ideal 75 nA source that stands in for the output leg. It printed:

.. list-table::
   :header-rows: 1

   * - Load
     - VREF
     - Note
   * - none
     - 1.2116 V
     -
   * - 1 GΩ
     - 1.2015 V
     - 0.83 % low, so the output resistance is 8.35 MΩ
   * - 10 MΩ
     - 0.645 V
     - the output collapses
   * - 5 pF (filter alone)
     - 256 us to 0.5 %
     - from a current step, start-up not included
   * - 15 pF (filter and 10 pF)
     - 725 us to 0.5 %
     - beyond the 500 us settling row

The figures agree with the case as reported. The ideal source has infinite output
resistance. The real output leg's resistance will sit in parallel with the branch, but
it must be far above 8 MΩ for line regulation, so it changes these figures very little.

Review of the changed core
--------------------------

The core study chose a core that is not in the plan as written: Q1 and Q2 have their bases
on a node VB, an NPN pair senses E2 and T, and there is no MN6 (*Core study*, "Chosen
core"). One reviewer who had no part in it got only the specification table, the plan and
that section. The reviewer rebuilt the core from its device table in ngspice decks of their
own, and landed where the study does at tt (I2 = 50.6 nA, VB = 0.159 V, R3 scale 1.054).
The findings below are the reviewer's cases as reported. Finding 21 was rerun here and
holds: a 517 kΩ ``res_xhigh_po`` reads 517.032, 517.035 and 517.026 kΩ at -40, 27 and
85 C in this ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 12
     - Settling misses 500 us at every corner. With the 20 nA stand-in it took 950 to
       1227 us, and 508 to 710 us even with a 500 nA stand-in. The mirror node CB starts
       at 1.785 V and only QB pulls it down, while PG falls to 0.32 V and saturates QA
       (ss_cold, 1.8 V: VBC 0.66 V), and Vref overshoots to 1.4 to 1.8 V.
     - blocker
     - The start-up must keep PG from falling far below E2 and let go in steps, or CB is
       pre-biased, or the load is made smaller. To be designed with the start-up circuit.
     - ``startup.settle_us`` at five corners with the real start-up, and a limit on how
       far PG may fall below E2. Run (*Start-up and output filter study*): a one-shot
       start-up of kit devices starts every corner, supply and ramp, but settling with
       the 1 pF filter and the 2 pF load is 467 to 718.6 us; PG still falls 0.43 to
       0.75 V below E2. The core's loop itself settles with a time constant of 87 to
       133 us, and ten recorded attempts on the start-up did not reach the row. Run on the
       changed core with the faster loop (*Faster core loop*; *vref*, "Rows on the
       schematic"): 214.5 to 279.2 us at the five corners and both supplies, and 231.7 to
       287.6 us over 61 samples at 1.8 V and 27 C, each at its calibrated code.
     - met on the schematic; open until the sign-off startup bench after extraction
   * - 13
     - One of 30 other tt_mm samples fails the TC row (the reviewer's seed 114: 61.3 ppm/C
       at 1.8 V, 62.3 at 3.3 V). Mismatch on one device group at a time showed the PNP
       group alone leaves 8.1 mV of slope after trim, every MOS group 1.2 mV or less. The
       kit scales ``xti`` with the IS mismatch, so the PNP IS-ratio error is not
       proportional to temperature, against the plan's error classes.
     - blocker
     - Larger PNP units: Q2 of 4 units and Q1 of 8 gave at most 35.1 ppm/C on the same
       samples. The error-class text and the area table change with it. The study's own
       seeds 1 to 30 all hold (worst 48.4), so its claim stands only for those seeds.
     - ``spec:tc_mc``, and a mismatch run per device group in the offset budget. The
       drawn ``pnp_array`` now has Q2 of 4 units and Q1 of 8 with the bases on VB, and
       passes DRC, LVS and extraction (1458.8 um²). On the emitted schematic with it the
       worst of seeds 1 to 30 is 37.7 ppm/C (*vref*, "Rows on the schematic"), on the old
       core. On the changed core with the faster loop, seeds 1 to 60 and the reviewer's
       seed 114: worst 43.0 ppm/C (seed 26, 1.8 V), mean plus 3 sigma 37.3 and
       38.3 ppm/C at 1.8 and 3.3 V, none above 50; seed 114 gives 11.1 and 9.0 ppm/C.
     - run on the schematic; open until the tc bench after extraction
   * - 14
     - A trim switch at the Q3 end of R3 sits near 0.75 V at -40 C. An NMOS 5/0.5 switch
       with its gate at VDD read 456 kΩ at fs_cold and 1.8 V but 0.5 kΩ at 3.3 V, so one
       closed switch moves Vref by 27 mV between supplies (1.5 %/V, the whole
       line-regulation row).
     - serious
     - Select a tap with switches that carry no DC current, or size and place them by Ron
       at fs_cold and 1.8 V. Taken up with the trim cell.
     - ``line_regulation`` at fs_cold with the code at both ends, and the Ron tables.
       The 456 kΩ was for a body on VSS. With each switch in its own isolated p-well and
       its body on its source, the Ron tables and the trim bench give at most 5.97 kΩ at
       fs_cold and 1.8 V (23.1 % of the LSB), and code 63 moves Vref by 1.51 mV between
       1.8 and 3.3 V, some 0.09 %/V (*Sizing of the resistors and the trim*). The line
       bench on the whole block is still to come.
     - run on the cell netlists; open until the line bench
   * - 15
     - RB shorted (VB at 0) passes every binding row: the tail falls to 25 to 38 mV, line
       regulation stays at 0.060 to 0.077 %/V, TC at 20 to 32 ppm/C.
     - serious
     - Plant "RB shorted" as a fault of the project's own, caught by a tail-headroom
       invariant of 0.1 V, and plant "MP3 degeneration shorted" (55 %/V) for the line row.
       Neither stands in for the MN6 short, which stays unmet (finding 5).
     - The fault entries and ``pirefsizer check``.
     - open
   * - 16
     - Area: the 0.35 um resistors total 70.9 MΩ, and with the PMOS and NMOS gates, R1
       and R3, the PNPs, the filter, the trim and 25 % wiring the reviewer reached about
       35100 um² before wells, heads and dummies.
     - serious
     - Redo the area table with the devices of finding 13 before layout.
     - ``vref.area_um2``. The first cells are drawn and signed off: ``r_array`` takes
       17091 um², ``trim`` 1876 um² and ``pnp_array`` 1459 um² on the changed core's sizing
       (``signoff run`` of 2026-12-23; *Sizing of the resistors and the trim*, "Cells"). With
       0.69 um units ``r_array`` takes 4908 um² (``signoff run`` of 2026-12-23). The
       core study puts the changed core at 34190 um² with 25 % for wiring, before the sink
       reference's own 21.3 MΩ resistor, the trim, the start-up and the filter.
     - open
   * - 17
     - At sf_cold and 1.8 V QA's base-collector junction is already forward biased by
       0.466 V. Raising VB to 0.36 V moves the offset to -1.7 mV. At fs_cold VB is
       0.129 V, below the stated 0.15 V.
     - minor
     - Quote VB as 0.13 to 0.25 V and tabulate QA's VBC with the headroom.
     - The headroom table. The review of the faster core found QA's forward VBC at most
       0.441 V (sf_cold, 1.8 V, -40 C) in decks of its own (finding 25 and the list
       below it); the project's headroom table does not list VBC yet.
     - open
   * - 18
     - PSRR at 1 kHz is 19 to 21 dB against the 40 dB stretch row; 5 pF from PG to VDD
       and 20 pF at the output reach 30 to 31 dB.
     - minor (stretch)
     - An output RC filter or more; the row is already pending.
     - ``psrr.psrr_1k_db``. Run on the emitted schematic with the 1 pF filter (*vref*,
       "Rows on the schematic"): 19.3 to 20.1 dB at the five corners, as the review found.
       On the changed core with the faster loop: 24.3 to 25.1 dB from AC at the middle
       code, and 24.6 dB at tt from the ripple transient against 24.64 dB from AC
       (``pirefsizer bench smallsignal``, ``pirefsizer bench psrr``). On the 0.69 um array
       (``make rows`` of 2026-12-23): 23.9 to 24.6 dB from AC, and 24.22 dB at tt by both.
     - run on the schematic; open
   * - 19
     - The untrimmed spread sigma/mean is 0.70 % against the 0.667 % stretch row. The trim
       needs R3 from +2.6 to +8.4 % over the samples.
     - minor
     - The trim range spans at least x1.015 to x1.093.
     - ``spread_untrimmed`` and the trim range in sizing. The sizing now covers both
       resistor laws at the five corners widened by 3 sigma of a 0.75 % spread, placed on
       the rows bench's gains of least TC. The drawn window runs from a gain of 21.8 to
       26.8, which holds the review's R3 of +2.6 to +8.4 % on 7.9 MΩ (gains 23.5 to 24.9).
       The sign-off ``spread_untrimmed`` bench is still to come. Run on the emitted
       schematic with the 0.69 um array (*vref*, "Rows on the schematic"): the untrimmed
       spread is 0.661 % over 61 samples, just within the 0.667 % stretch row, and every
       sample found its code inside the range (codes 19 to 37 of 0 to 63 at tt_mm).
     - run on the schematic; open until extraction
   * - 20
     - During start-up the tail node floats above VDD while both NPNs are off (2.62 V at
       sf_cold, 1.8 V), pushed by MNT's gate-drain charge.
     - minor
     - Hold the tail during start-up or add capacitance there.
     - The node-within-supplies check on the start-up transient. Run (*Start-up and
       output filter study*): MS4 holds the tail while the start-up acts; TL never rises
       above VDD and falls at most 3.6 mV below VSS.
     - fixed on the schematic; open until extraction
   * - 21
     - This ngspice applies no temperature coefficient to the kit's ``res_xhigh_po`` (a
       behavioural resistor), so every simulated current is purely PTAT and a fitted TC1
       comes out near zero. The core study's figures carry this.
     - serious
     - Recorded as a kit hazard. The resistor characterisation must fit TC1 against the
       model card's value by hand, and the headroom and current figures are to be
       checked with -2.47e-3/K applied by hand.
     - The characterisation test of the resistor. ``pirefsizer characterise`` now fits
       TC1 and TC2 at tt, ``ll`` and ``hh`` and compares TC1 with the card's, read from the
       kit: about 0 against -2.47e-3/K at tt, so the comparison disagrees and says so. The
       sizing takes both laws into the trim range (*Sizing of the resistors and the
       trim*, "Device data"). The row stays on the open list.
     - open (simulator)

The reviewer also found to hold: supply current 281.2 nA at ff_hot, 3.3 V and 27 C; TC
after trim 12.8 to 19.3 ppm/C at the five corners; line regulation 0.058 to 0.081 %/V;
I2·R1/VT between 1.0047 and 1.0096; the tail at 0.146 V or more; output noise 0.80 to
1.46 mV rms from 0.1 to 10 Hz with RB contributing nothing that matters; and gross faults
(a degeneration resistor shorted) caught. Not checked by the reviewer: layout and
extraction, the real start-up, mismatch at other corners, trim quantisation and the peak
bench with the bases on VB.

Review of the faster core
-------------------------

The core was changed for a faster loop (*Faster core loop*): the tail doubled, the sink
reference halved, I2 lowered to 47 nA, the sink devices at half the length, the load
degeneration halved and the start-up released on NT. One reviewer who had no part in the
change got the specification table, the plan and a description of the change with its
reasons and exploratory figures, and nothing of the project's files. The reviewer rebuilt the
core in decks of their own, one instance per unit so that every unit drew its own mismatch,
and landed near the project's figures (282.0 nA at ff_hot against 281.7 nA, and 473 to
721 us of settling for the old core against 466 to 718 us). The reviewer's trim was analytic
(a factor on the PTAT part read at 27 C and 1.8 V). Findings 22 to 27 are the reviewer's
cases as reported. The fix of finding 22 was taken into the design before the rows were rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 22
     - The TC margin under mismatch shrinks. tt_mm seeds 1 to 30, one trim at 27 C: worst
       41.9 ppm/C at 1.8 V (mean 15.6, sigma 8.4) and 37.4 at 3.3 V, against 29.6 (mean
       18.3, sigma 4.8) before the change. MPB, now a single unit on the source resistor
       it shares with the tail and VB units, weighs 9.44 ppm/C per mV, 8.0 ppm/C at one
       sigma (3.95 before). The doubled tail adds MPT (2.7 ppm/C) and QB's base-current
       mismatch.
     - serious
     - MPB gets a source resistor of its own (21.3 MΩ, 0.25 V): in the reviewer's decks
       its weight fell to 1.4 ppm/C at one sigma and the worst of 30 samples to 35.0 ppm/C
       (sigma 6.5). Taken: RSPB in the schematic, MPT and MPV stay on RSB.
     - ``spec:tc_mc``. Run on the emitted schematic (*vref*, "Rows on the schematic"):
       seeds 1 to 60 and 114, worst 43.0 ppm/C (seed 26,
       1.8 V), mean 16.2 and sigma 7.0 ppm/C at 1.8 V, mean plus 3 sigma 37.3 and 38.3 ppm/C
       at 1.8 and 3.3 V. The reviewer's 35.0 ppm/C came from an analytic trim; the rows
       bench trims by a code of 0.318 % steps.
     - run on the schematic; open until the tc bench after extraction
   * - 23
     - The change's own settling target of 400 us is missed at ss_cold and 3.3 V: 423, 425
       and 427 us at -40, 27 and 85 C (10 us ramp, 2 pF and the 1 pF filter). The loop's
       recovery from a small supply step takes 98 us to 1/e at tt (154 us before). At 3.3 V
       the start-up holds PG low until X has discharged and Vref overshoots to 2.67 V.
     - serious
     - Two and four MNX units were tried by the reviewer and did not help at 3.3 V. Less
       time constant at CB or PG, or a weaker kick, were proposed and not tested by the
       reviewer; the attempts of *Faster core loop* cover the kick (RSU) and the load sizes.
     - ``spec:settling``. Run on the emitted schematic (*vref*, "Rows on the schematic"):
       279.2 us at ss_cold and 3.3 V
       (27 C) at the calibrated code, 214.5 to 279.2 us at every corner and supply, 231.7 to
       287.6 us over 61 samples. The exploratory runs of the chosen design at the middle code
       (attempt 26 of *Faster core loop*) gave 202.8 to 363.8 us. The reviewer's 423 to
       427 us were on the core before MPB had its own resistor; ss_cold at -40 and 85 C
       with a 10 us ramp was not rerun.
     - met on the schematic; open until the sign-off startup bench after extraction
   * - 24
     - A transient's own starting operating point can be spurious: at tt and -40 C with
       VDD at 0 the point at t = 0 put E3 at -2.5 GV, and the run ended with Vref at
       2.48 V. Taking points from the end of a settled transient does not protect a bench
       by itself.
     - serious (benches)
     - Every transient starts with ``uic`` from zero nodes, and every node is checked within
       the supplies. The project's row, settling, PSRR and start-up decks already start
       with ``uic``. The rows bench checked only the loop's inputs and Vref's stillness at
       the end point; it now also fails a point with any probed node (Vref, E3, T, E2)
       outside the supplies by 50 mV (tcltest cases rows-3.6 and 3.7, the second with the
       4.49 V of a spurious state seen in an exploratory run). The small-signal benches
       check every node of the op. Nodes over the whole waveform are not checked. The DC
       temperature sweep of ``pirefsizer bench smallsignal`` shows the same hazard: from a
       checked op at -40 C it left the running branch at 83 C (T at -174 V) and came back
       at 84 C; the bench names such points and keeps them out of its figure, and fails
       when one falls on a temperature it checks against a transient.
     - tcltest rows-3.6, rows-3.7, smallsignal-12.4 and 12.5; the op check of
       ``pirefsizer bench loop`` and ``smallsignal``
     - partly fixed; the whole-waveform check is open
   * - 25
     - The tail has 0.110 V across MNT at fs_cold, 1.8 V and -40 C (0.130 V before), 10 mV
       above the 0.1 V rule, because the doubled tail raises the NPN VBE by about VT ln 2
       and the lower unit current lowers VB.
     - minor
     - Raise RB to 8.5 to 9 MΩ for about 10 mV more; QA's forward VBC then goes from 0.44
       to 0.45 V. Not taken: the rule holds, and VB also sets QA's VBC at sf_cold
       (finding 17).
     - The core study's headroom table (*Faster core loop*, "Core study of the changed
       core"): 0.110 V across MNT at fs_cold and -40 C.
     - open, holds by 10 mV
   * - 26
     - The NPN base currents are 0.81 % of I2 at tt and 27 C (0.44 % before) and 2.85 % at
       ff and -40 C. I2·R1/VT drifts from 1.026 to 1.014 over -40 to 85 C, not in
       proportion to temperature; ff_hot's TC after the nominal trim is 19.7 ppm/C (8.5
       before). The base current from T moves the effective sink ratio by -0.47 % (tt,
       27 C) to -1.26 % (ff, -40 C), more than the drawn -0.19 % rounding.
     - minor
     - None beyond finding 22; the rows hold. The rounding budget of the mirror-ratio
       invariant is stated with the drawn ratio only.
     - ``spec:tc`` at the five corners (*vref*, "Rows on the schematic"): 9.5 to 22.1 ppm/C (sf_cold, 3.3 V); ff_hot 22.0 at
       1.8 V and 17.3 at 3.3 V.
       ``pirefsizer check``: I2·R1/VT 1.0188 to 1.0196 at 27 C.
     - run on the schematic; open until extraction
   * - 27
     - The start-up fires again on a fast supply step, as it did before the change: 1.8 to
       3.3 V in 10 us pushes X to 1.28 V and Vref to 2.44 V, back within 0.5 % after 353 us
       (tt) and 415 us (ss_cold); 545 and 604 us before the change. A step down gives a
       12 % dip for 299 to 366 us. No row covers it, but the block runs from a rectified
       supply.
     - minor
     - A start-up that cannot fire while the core carries current. Not designed yet.
     - No bench yet; on the open list as ``pirefsizer:cell:startup``.
     - open

The reviewer also found to hold: start-up in all 60 cases (five corners at -40, 27 and 85 C,
1.8 and 3.3 V, 10 us and 1 ms ramps) and 16 more with 100 us and 3 ms ramps; the start-up's
current once settled at most 12 pA; supply current 282.0 nA at ff_hot and at most 244.1 nA
over 30 samples; headroom at 1.8 V and -40 C across the legs (0.69 V), MP3 (0.336 V), the
bias units (0.74 V), MLA (0.93 V) and QA (0.296 V collector-emitter), with QA's forward VBC at
most 0.441 V; line regulation 0.072 to 0.076 %/V at the corners and at most 0.199 %/V over 30
samples; TC after trim 9.1 to 20.4 ppm/C at the corners; the untrimmed spread 0.650 % against
the 0.667 % stretch row; and the kit's nfet model continuous across L = 8 um. Not checked by
the reviewer: layout and extraction, the resistor's card law, trim quantisation and switch
resistance, PSRR, noise, MN6, mismatch at corners other than tt, and the bias block.

Review of the area step
-----------------------

The plan's area step, the card-law TC bench and the changed order of work were reviewed by
one reviewer who had no part in them and got only the requirements and the plan. The
reviewer worked cases on the drawn schematic in small ngspice decks. Findings 28 to 32 are
the reviewer's cases as reported, taken into the plan before the area work began.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 28
     - The operating point with every supply at 0 V is spurious for some fixed seeds: at
       tt_mm and 1.8 V, seeds 10 and 19 put 84.5 kV on RSU's inner node at 27 C and seed 7
       puts 19.2 kV on RSN's at 85 C. Vref ends at 0.19 to 0.93 V, and seed 10 draws
       50 uA. A sign-off bench that starts its transient from the op would fail those
       samples in every 30-sample row. With ``uic`` all three start.
     - blocker
     - Every transient starts from zero with ``uic``, and the supply check stays as the
       guard.
     - Every sign-off bench, and a scan of the start of all 30 seeds at each TC
       temperature in the step that measures the rows after extraction. The rows,
       settling, PSRR and start-up benches of the project already start every transient
       with ``uic`` (finding 24). No sign-off bench exists yet.
     - open until the sign-off benches
   * - 29
     - LVS cannot see one unit shorted inside R3's 278-unit fixed string: the merged
       string is 2420.4 um against 2429.2 um (0.36 %), inside LVS's 1 % size tolerance.
     - serious
     - The segment fault shorts a whole trim segment, joining two named nets. The
       single-unit short is kept as a fault entry that is not caught, a listed miss.
     - Fault entries ``r3_segment`` and ``r3_unit`` of the sign-off on ``lvs:r_array``.
       Run (``signoff run`` of 2026-12-23 on the 0.69 um array): metal1 across the one unit
       of segment S0 fails LVS (the ports N1 and E3 are shorted); metal1 across one unit of
       the fixed string, 1 of 276 units, passes LVS and stays on the open list as a miss.
     - fixed; the single-unit short is a listed miss
   * - 30
     - The spread entry of the halved-width fault passes at 1.8 V: the output pins about
       0.22 V below VDD, 1.5788 to 1.5818 V over 13 samples, 3 sigma 0.15 %. At 3.3 V it
       is caught (3 sigma 2.1 %), and TC catches it at both supplies (about 200 ppm/C by
       hand).
     - serious
     - The spread entry stays, and if it passes it is a listed miss. The design is not
       changed to catch it.
     - The two fault entries of the width fault, which need the sign-off tc bench. R3 is
       drawn 0.69 um wide again, so the fault draws the kit's 0.35 um.
     - open
   * - 31
     - One card-law deck per temperature does not fit CI: a settled 600 us transient takes
       16.4 s on one thread, so 35 points with a reading and 7 temperatures take about 38
       minutes on 2 cores for the TC bench alone. A plain override of the sheet is ignored
       and ``alterparam`` on the kit's name fails, but the override in the kit's own form
       with a deck parameter inside it follows ``alterparam rs_scale`` and ``reset`` and
       keeps every mismatch draw.
     - serious
     - One deck per point sweeps temperature through that parameter, prints one resistor's
       value at each temperature and scales the corner's own sheet at the resistor
       corners.
     - The sign-off TC bench and the CI time on 2 cores.
     - open until the sign-off tc bench
   * - 32
     - The area budget did not close: its target column summed to 36509 um², the dense
       device figures to 21000 um² rather than 20000, and the resistor array shrinks to
       0.32 of its size at 1.41 um (its 2.16 um heads stay), not to a quarter. RSPB, RSN
       and RSR reach I2 through the sink, so they are not free bias resistors, and a 1 %
       probe of one resistor reads near zero because its ratio is trimmed. By hand the
       constant error of the core is 0.18 mV sigma against 0.25 mV, enough to give up half
       the PMOS gate area or 30 % of the degeneration, not both.
     - serious
     - The core is redrawn densely first and its target is taken from the fill it reaches.
       A cut is measured by a gate offset on each MOS group at each candidate size and is
       accepted only while the total stays within 0.25 mV.
     - ``vref.area_um2`` and the cells' areas in the sign-off. Run (``signoff run`` of
       2026-12-23): ``r_array`` at 0.69 um takes 4908 um² against 17091 um² at 1.41 um,
       below the plan's 5450 um², so the drawn cells add up to 62739 um²; the core is
       still the sparse one of 52616 um². The weight table is not made yet.
     - open until the dense core and the cut

The reviewer also found to hold: the trim range and LSB at 0.69 um (a unit of 27.56 kΩ and
an LSB of 1.94 mV), the switch Ron at ss and -40 C (0.45 mV), the halved-width fault at
0.35 um (R3 2.33 times), headroom at 1.8 V at ss and sf and -40 C (MP3 0.37 V), line
regulation at tt, a ``.temp`` after the header's, and the MIM over the arrays (no kit rule
against it, bottom plate on VSS, about 9 fF). Minor findings taken into the plan: the drawn
core draws 239 nA at 1.8 V and 285 nA at the low-resistance corner and 3.3 V; the card-law
target moves 16.1 mV and the gain 2.5 %; the card's body tc1 depends on the sheet (-2.32e-3
at the low corner, -2.62e-3 at the high one) with tnom 25 C. Not checked by the reviewer:
the 0.69 um design itself, any extracted netlist, the real fill, start-up at 1 ms and cold
corners, PSRR and noise, and the group weights by simulation. The sizing later placed the
window on the rows bench's gains, which let R1 drop to 19 units (a unit of 28.96 kΩ, an LSB
of 0.335 % of the gain); the review did not see that change.

Found in the area step
----------------------

Two weaknesses of the rows bench came to light when the rows were run again on the 0.69 um
array. Neither comes from a review; both are kept here with their failing cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 33
     - Under the trapezoidal rule the end point of a transient can ring from step to step
       under a still Vref: at tt_mm seed 8, -40 C and 1.8 V, E3, N1 and N2 swung by about
       40 mV every step and the trim gates carried 12 uA, so the part read 75.0 ppm/C; at
       ss_cold, 3.3 V and -10 C one point held Vref at VDD (11144 ppm/C). Both passed the
       point checks, which looked at Vref's stillness only.
     - serious (benches)
     - The rows and small-signal settling decks integrate by gear, and a point fails when
       Vref or E3 swings by more than 0.05 % over the last 100 us. Rerun by gear, seed 8
       reads 10.5 ppm/C at 1.8 V.
     - tcltest rows-3.8 to 3.10; ``make rows`` of 2026-12-23: no sample above 50 ppm/C.
     - fixed on the schematic
   * - 34
     - Under the card's law one point settled with Vref at 0.19 V, below E3 at 0.68 V, under
       a running core and with every probed node still and within the supplies (tt_mm seed
       12, -10 C, 1.8 V, gear): a spurious state inside R3 that the point checks passed.
     - serious (benches)
     - A point fails when R3's drop over R1's lies more than 10 % from the drawn gain at
       its code (about 1 % from it on a running part); the run is then repeated with the
       next ramp.
     - tcltest rows-3.11 to 3.13; ``make laws`` of 2026-12-23. No bench checks the string's
       inner nodes, so a spurious state that keeps R3's total drop is still unseen.
     - fixed on the schematic; inner nodes open
