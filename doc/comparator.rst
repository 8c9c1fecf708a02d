Comparator
==========

Each of the folder's N - 1 = 3 comparators decides one breakpoint. Comparator k
takes the copy ICP[k] of copier4 into its node and the tap k IF of scaler4 out
of it, and B[k] goes high when the copy exceeds the tap. It is a
low-input-impedance current comparator: an inverter whose input and output are
joined by a resistor RC, so that a net current into the node moves the
inverter's output by the transimpedance Zt. ``fukara build`` writes the cell
to cells/comparator.spice from the sizing record. The comparator is not drawn
yet.

Circuit
-------

The first inverter (node in, output out1) carries RC, an rppd resistor, and
CC, a cap_cmim capacitor, from out1 back to in. The second inverter has the
same size and amplifies out1 to out2, so the threshold is set by the
difference of the two inverters' trip points over Zt. Two output inverters
give bn and b.

The node is clamped by two sense inverters on in, one with its trip point
below the first inverter's (sense low, output sl) and one above it (sense
high, output sh). When the node falls below the lower trip point, sl rises and
turns on an NMOS clamp from vdd into the node. When the node rises above the
upper trip point, sh falls and turns on a PMOS clamp from the node to vss.
The PMOS clamp sits in its own NWell tied to its source, the node. Near the
threshold both clamps are off, so Zt is set by RC alone. The sense inverters
carry no RC current and swing from rail to rail, which gives each clamp loop
a gain of its own.

.. list-table:: Pins of comparator
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Kind
     - Meaning
   * - vdd
     - supply
     - inverter sources and the NMOS clamp's drain
   * - vss
     - ground
     - inverter sources, the PMOS clamp's drain and rppd's substrate
       terminal
   * - in
     - analog input
     - the node, which takes ICP[k] in and the tap and its keep-alive sink
       out
   * - b
     - digital output
     - high when the net current into in exceeds the threshold
   * - bn
     - digital output
     - complement of b

Sizes
-----

``fukara size folder`` writes the comparator into the sizing record
designs/folder4/sized.json. The feedback inverter keeps its lengths (NMOS
L 2 um, PMOS L 1 um) and its width ratio, and both widths are scaled until the
tables give the chosen current at its trip point at ss and 1.08 V. RC is then
the shortest rppd of width 0.5 um, on a 1 um step of length, that meets two
conditions:

- gm RC of at least 3 at ss, the corner of lowest gm, since Zt changes sign
  where gm RC = 1.
- A predicted threshold sigma within the comparator line of the breakpoint
  budget, 0.028 uA, at tt and 1.08 V.

.. list-table:: Device groups of the comparator
   :header-rows: 1
   :widths: 20 18 62

   * - Group
     - W / L
     - Reason
   * - inverter_n
     - 0.29 um / 2 um
     - first and second inverter, widened at L 2 um for 1.6 uA at the trip
       point at ss
   * - inverter_p
     - 0.97 um / 1 um
     - first and second inverter, at L 1 um in the ratio of the shape
   * - output_n
     - 0.15 um / 0.5 um
     - both output inverters, short for a light load on out2
   * - output_p
     - 0.3 um / 0.5 um
     - both output inverters
   * - sense_low_n
     - 0.15 um / 2 um
     - sense-low inverter, its trip point 50 mV below the first inverter's at
       ss
   * - sense_low_p
     - 0.5 um / 2 um
     - sense-low inverter, a long PMOS for the low trip point
   * - sense_high_n
     - 0.15 um / 2 um
     - sense-high inverter, its trip point 50 mV above at ss
   * - sense_high_p
     - 1 um / 1 um
     - sense-high inverter, a wide PMOS for the high trip point
   * - clamp_up
     - 2 um / 0.13 um
     - NMOS clamp from vdd into the node, driven by sl
   * - clamp_down
     - 4 um / 0.13 um
     - PMOS clamp from the node to vss in its own NWell, driven by sh

.. list-table:: Passives of the comparator
   :header-rows: 1
   :widths: 12 18 70

   * - Part
     - W / L
     - Reason
   * - RC
     - rppd 0.5 um / 351 um
     - 200.2 kOhm at ss and 125 C and 178.4 kOhm at tt, with gm RC =
       4.22 at ss. The threshold sigma sets the length.
   * - CC
     - cap_cmim 1.14 um / 1.14 um
     - 2.13 fF, the smallest capacitor that the kit allows. The paper's
       100 fF would put RC CC near 20 ns. The damping of the feedback loop
       with other values of CC was not studied.

The tables put the sense inverters' trip points 50 mV above and below the
first inverter's at ss (570.8 mV and 470.3 mV against 520.5 mV), and 54 mV and
53 mV at tt. Their lengths stay inside the tables' range of 2 um, so the high
one gets a wide PMOS and the low one a long PMOS. The clamps are short devices
(L 0.13 um) so that a small gate swing passes up to 16 uA. The output
inverters are short (L 0.5 um) because the second inverter is starved and a
larger load on out2 delays the decision.

Predictions against ngspice
---------------------------

predict.py finds the first inverter's trip point in the tables (where the
NMOS and PMOS currents are equal with VDS equal to VGS for each) and gives,
from its gm, gds and current:

- Zt = (RC - 1/gm) gm ro / (1 + gm ro), with RC from the kit's sheet
  resistance, width offset, end resistance and temperature coefficients at the
  corner.
- The trip-point sigma of one inverter, the two devices' current mismatch
  from the kit's mismatch model over their joint gm, and the threshold sigma,
  the difference of two such trip points over Zt.
- The decision delay, the time for out1 to slew from vdd to the trip point at
  the inverter's trip current. out1 carries half the rppd body, CC and the
  second inverter's gate, 31.2 fF at ss. The first inverter's own drain
  is left out, since the tables do not hold it.

.. list-table:: Predictions of the record against the schematic
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Predicted
     - ngspice
     - Run
   * - Zt at ss (kOhm)
     - 150.0
     - 150.0
     - cell bench, comparator 3
   * - Zt at tt (kOhm)
     - 149.7
     - 150.3
     - cell bench, comparator 3
   * - threshold sigma at tt and 1.08 V (uA)
     - 0.0279
     - 0.0241
     - cell bench, 40 samples
   * - decision delay at ss (ns)
     - 10.88
     - 6.58
     - cell bench, step

tests/test_comparator.py repeats the comparisons of Zt, the trip point and
the threshold sigma against the comparator on its own with an ideal current
source on each run of the tests (tests/cases/comparator_alone.sp and
tests/cases/comparator_match_alone.sp), and compares kit.py's rppd and
cap_cmim figures with ngspice within 2 %. The decision delay is compared with
the cell bench's figure at ss in this table. It misses by more than a factor
of 1.5, so that comparison stays in the tests as a listed miss. The estimate
slews out1 from vdd, but with the node at its lower clamp out1 rests at
0.81 V at ss (an operating point of the comparator alone with 12 uA of
deficit), and the node's overshoot during the step drives the first inverter
past its trip current. From that resting level the same slew would take
5.7 ns, but the tables cannot give the level, since it lies beyond their
VDS range of 0.8 V.

Cell bench
----------

benches/comparator.sp runs three comparators on the copies of the regulated
copier (cells/copier4_core.spice of the record and the stage netlist
benches/regulated/diode.spice)
with an ideal input current and keep-alive of 2 uA. The taps come from an
ideal reference of 16 uA through cascoded NMOS sinks of 2 uA units
(W 4 um / L 4 um with a 4 um / 0.5 um cascode), with 2k + 1 units at
comparator k for tap k IF and its keep-alive sink. These sinks stand in for
scaler4, which is not sized yet. Their cascode gate, 0.53 V from an ideal
source, splits the stack so that unit and cascode keep equal margins at ss
with the node at its lower clamp. The copier's bias voltages are ideal, as in
the copier study. benches/comparator_path.spice holds this circuit for both
decks.

.. list-table:: Figures of the cell bench
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - threshold
     - the net current into the node (copy minus tap and keep-alive, from
       current probes) at which b rises through vdd / 2, from a sweep of the
       input 2 uA either side of the tap in 1 nA steps. An output that does
       not pass, passes twice or falls gives no threshold.
   * - Zt
     - minus the slope of out1 against the net current within 0.05 uA of the
       threshold
   * - node window
     - the lowest and highest voltage of the three nodes over the input's
       0 to 20 uA in 0.1 uA steps, and vds - vdsat of the copies' cascodes
       and of the taps (the lesser of unit and cascode) at 0 and 20 uA
   * - supply
     - the current of one comparator's vdd less its NMOS clamp's current,
       which is the taps' deficit and counted with the copier, at 0 uA input
       (comparator 3 far below its threshold), at 20 uA (far above) and at its
       threshold
   * - decision delay
     - on the 0 to 20 uA step with a 100 ps edge, from the net current's
       rising crossing of zero to b's rising crossing of vdd / 2
   * - time above the window
     - the time during the step at which the copy's cascode has vds below
       vdsat, which is where the node stands above the window
   * - mismatch
     - 40 samples at tt and 1.08 V with seeds 1 to 40
       (benches/comparator_match.sp):
       the threshold of comparator 3 from a sweep 3 uA either side of its tap
       in 10 nA steps, and the lowest and highest node over 0 to 20 uA

``make study-comparator`` runs studies/comparator_study.py, which runs the
bench at tt, ss, ff, sf and fs, at ss and -40 C and at ff, -40 C and 1.2 V,
and the mismatch deck, for both clamp arrangements and then for the points of
the trade. benches/comparator_post.py computes the figures. Every figure below
is from ``make study-comparator`` at commit cb89272 (885 s with 4 jobs).

Clamp arrangements
------------------

Two arrangements were compared, with the same inverters, RC and CC.

.. list-table:: Clamp arrangements
   :header-rows: 1
   :widths: 16 30 54

   * - Arrangement
     - Netlist
     - Clamps
   * - sense
     - cells/comparator.spice, written by ``fukara build``
     - an NMOS clamp from vdd driven by the sense-low inverter and a PMOS
       clamp to vss driven by the sense-high inverter
   * - fixed
     - benches/comparator/fixed.spice, written by reading the first one
     - the same two clamp devices as followers with their gates at fixed
       voltages, 0.9 V and 0.2 V from ideal sources

.. list-table:: Fixed-bias clamps on the schematic, make study-comparator at commit cb89272
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - ss, -40 C
     - ff, 1.2 V
   * - threshold of comparator 3 (uA)
     - not measured
     - 0.6919
     - not measured
     - not measured
     - 0.1450
     - -0.0029
     - not measured
   * - Zt of comparator 3 (kOhm)
     - not measured
     - 60.5
     - not measured
     - not measured
     - 101.7
     - 152.4
     - not measured
   * - lowest node, 0 to 20 uA (mV)
     - 400
     - 390
     - 424
     - 376
     - 423
     - 306
     - 414
   * - highest node, 0 to 20 uA (mV)
     - 679
     - 686
     - 661
     - 653
     - 711
     - 776
     - 653
   * - copy cascode vds - vdsat at 0 uA (mV)
     - 276
     - 119
     - 375
     - 270
     - 288
     - 365
     - 283
   * - copy cascode vds - vdsat at 20 uA (mV)
     - 146
     - -21
     - 290
     - 149
     - 136
     - 25
     - 179
   * - tap vds - vdsat at 0 uA (mV)
     - 52
     - -11
     - 97
     - 51
     - 53
     - 23
     - 87
   * - tap vds - vdsat at 20 uA (mV)
     - 94
     - 72
     - 122
     - 71
     - 116
     - 39
     - 122
   * - comparator 3 supply at 0 uA (uA)
     - 4.66
     - 3.15
     - 6.74
     - 4.52
     - 4.85
     - 3.51
     - 5.81
   * - comparator 3 supply at 20 uA (uA)
     - 2.66
     - 0.88
     - 10.17
     - 6.21
     - 1.42
     - 0.00
     - 4.61
   * - comparator 3 supply at its threshold (uA)
     - not measured
     - 5.30
     - not measured
     - not measured
     - 12.17
     - 2.99
     - not measured
   * - three comparators at 20 uA (uA)
     - 6.2
     - 1.9
     - 35.8
     - 14.0
     - 3.3
     - 0.0
     - 11.0
   * - three comparators, largest over 0 to 20 uA (uA)
     - 17.6
     - 9.8
     - 39.4
     - 17.2
     - 16.3
     - 10.0
     - 23.8
   * - step: copy 3 crosses its tap (ns)
     - 5.91
     - 8.06
     - not measured
     - not measured
     - 5.98
     - 7.15
     - 5.01
   * - step: decision delay of comparator 3 (ns)
     - 7.78
     - 8.58
     - not measured
     - not measured
     - 5.21
     - 5.95
     - 6.60
   * - step: highest node 3 (mV)
     - 651
     - 649
     - not measured
     - not measured
     - 682
     - 750
     - 628
   * - step: node 3 above the window (ns)
     - 0.00
     - 0.00
     - not measured
     - not measured
     - 0.00
     - 0.00
     - 0.00
   * - step: least copy 3 cascode vds - vdsat (mV)
     - 174
     - 15
     - not measured
     - not measured
     - 166
     - 51
     - 204

At tt, sf, ff and at ff and 1.2 V, b of the fixed clamps does not rise
inside the sweep of 2 uA either side of the tap, so those thresholds are not
measured, and at ff and sf the step's decision is not measured either. Over
40 samples at tt and 1.08 V its threshold has a mean of 0.083 uA and a sigma
of 0.106 uA, and its nodes span 370 mV to 683 mV.

The fixed clamps have no gain of their own. A follower's current changes by a
decade for about 100 mV of source voltage at ss, so it cannot go from off at
the threshold to 16 uA within the 80 mV or so between the trip point and the
window's edge. With gates at 0.9 V and 0.2 V the clamps already conduct at the
threshold at ss, which moves it by 0.69 uA and cuts Zt from 150 kOhm to
61 kOhm, and the window is still lost there (the node reaches 390 mV with
12 uA of deficit and 686 mV with 16 uA of excess). A fixed voltage also cannot
follow the trip point, which moves by more than 100 mV over the corners. The
sense arrangement is chosen.

Results
-------

.. list-table:: Sense-inverter clamps on the schematic, make study-comparator at commit cb89272
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - ss, -40 C
     - ff, 1.2 V
   * - threshold of comparator 3 (uA)
     - -0.0076
     - -0.0066
     - -0.0119
     - -0.0065
     - -0.0088
     - -0.0019
     - -0.0098
   * - Zt of comparator 3 (kOhm)
     - 150.3
     - 150.0
     - 141.8
     - 150.1
     - 150.6
     - 153.7
     - 139.4
   * - lowest node, 0 to 20 uA (mV)
     - 509
     - 450
     - 560
     - 526
     - 486
     - 432
     - 500
   * - highest node, 0 to 20 uA (mV)
     - 664
     - 624
     - 724
     - 684
     - 652
     - 614
     - 653
   * - copy cascode vds - vdsat at 0 uA (mV)
     - 234
     - 103
     - 326
     - 186
     - 287
     - 283
     - 264
   * - copy cascode vds - vdsat at 20 uA (mV)
     - 160
     - 38
     - 227
     - 119
     - 194
     - 184
     - 179
   * - tap vds - vdsat at 0 uA (mV)
     - 88
     - 46
     - 120
     - 67
     - 108
     - 29
     - 117
   * - tap vds - vdsat at 20 uA (mV)
     - 95
     - 71
     - 125
     - 74
     - 115
     - 34
     - 123
   * - comparator 3 supply at 0 uA (uA)
     - 6.97
     - 3.73
     - 13.49
     - 6.51
     - 7.34
     - 3.02
     - 10.15
   * - comparator 3 supply at 20 uA (uA)
     - 4.53
     - 2.25
     - 10.43
     - 4.70
     - 4.15
     - 0.79
     - 7.29
   * - comparator 3 supply at its threshold (uA)
     - 13.32
     - 6.01
     - 30.76
     - 12.96
     - 14.10
     - 3.93
     - 21.16
   * - three comparators at 20 uA (uA)
     - 12.9
     - 6.2
     - 30.6
     - 13.7
     - 11.6
     - 1.9
     - 21.1
   * - three comparators, largest over 0 to 20 uA (uA)
     - 23.9
     - 12.4
     - 51.8
     - 22.8
     - 26.3
     - 8.7
     - 37.1
   * - step: copy 3 crosses its tap (ns)
     - 5.50
     - 7.77
     - 4.55
     - 5.60
     - 5.63
     - 6.70
     - 4.64
   * - step: decision delay of comparator 3 (ns)
     - 5.06
     - 6.58
     - 4.27
     - 5.20
     - 4.98
     - 5.42
     - 4.41
   * - step: highest node 3 (mV)
     - 770
     - 774
     - 795
     - 798
     - 748
     - 763
     - 727
   * - step: node 3 above the window (ns)
     - 0.00
     - 2.91
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - step: least copy 3 cascode vds - vdsat (mV)
     - 57
     - -101
     - 158
     - 8
     - 100
     - 38
     - 106

Both window edges hold at DC at every corner. The least margin of a tap is
29 mV (ss and -40 C, at 0 uA), and that of a copy's cascode 38 mV (ss, at
20 uA). Over 40 samples at tt and 1.08 V the threshold of comparator 3 has a
mean of -0.0066 uA and a sigma of 0.0241 uA, against the predicted 0.0279 uA
and the comparator line of 0.028 uA, and the nodes stay between 435 mV and
603 mV.

During the 0 to 20 uA step at ss, copy 3 crosses its tap 7.77 ns after the
input's edge and b3 rises 6.58 ns later. Node 3 overshoots to 774 mV, and
copy 3's cascode is out of saturation for 2.91 ns (copy 1's for 3.58 ns). The
sense inverters take that long to turn the PMOS clamp on, and the overdrive is
what drives the first inverter, so the trade below weighs it against the
decision delay.

At ff, -40 C and 1.2 V one comparator draws 10.15 uA far below its threshold,
7.29 uA far above it and 21.16 uA at it. Near the threshold the second
inverter and the short output inverters conduct as well.

Trade of rows 1, 3 and 5
------------------------

The trade varies the first inverter's current at ss (width at fixed L), RC
(at the length that the threshold sigma needs, or at half of it) and the
clamps' drive (the sense inverters at the record's width or twice it). The
threshold sigma is from 40 samples at tt and 1.08 V, the delay and the time
above the window from the step at ss, and the supply is that of three
comparators at ff, -40 C and 1.2 V with 20 uA of input (row 1's worst input)
and the largest over the input range.

.. list-table:: Trade of the sense-inverter comparator, make study-comparator at commit cb89272
   :header-rows: 1

   * - Point
     - Current at ss (uA)
     - RC (um)
     - Sense width
     - Threshold sigma (uA)
     - Predicted sigma (uA)
     - Delay at ss (ns)
     - Above the window at ss (ns)
     - Three at 20 uA (uA)
     - Three, largest (uA)
   * - i0.85
     - 0.85
     - 541
     - x1
     - 0.0236
     - 0.0279
     - 12.68
     - 2.92
     - 17.4
     - 27.8
   * - i1.6
     - 1.6
     - 351
     - x1
     - 0.0241
     - 0.0279
     - 6.58
     - 2.91
     - 21.1
     - 37.1
   * - i2.4
     - 2.4
     - 274
     - x1
     - 0.0253
     - 0.0279
     - 5.74
     - 2.92
     - 24.9
     - 47.6
   * - i1.6_rc0.5
     - 1.6
     - 176
     - x1
     - 0.0631
     - 0.0714
     - 5.94
     - 2.88
     - 24.0
     - 39.3
   * - i1.6_sense2
     - 1.6
     - 351
     - x2
     - 0.0241
     - 0.0279
     - 7.67
     - 1.88
     - 30.9
     - 47.1
   * - i2.4_sense2
     - 2.4
     - 274
     - x2
     - 0.0253
     - 0.0279
     - 6.36
     - 1.85
     - 34.8
     - 57.6

Every point that sizes RC from the budget keeps the threshold sigma within
the comparator line of 0.028 uA over these 40 samples, and the prediction
lies within 20 % of each sample sigma. Halving RC (i1.6_rc0.5) saves 0.6 ns of
decision and costs 2.6 times the sigma, which row 3 cannot carry. Current
buys decision time at a falling rate: from 0.85 to 1.6 uA at ss the delay
falls by 6.1 ns for 3.7 uA of three comparators at 20 uA input, and from 1.6 to
2.4 uA by only 0.8 ns for another 3.8 uA. Sense inverters of twice the width
cut the time above the window from 2.9 to 1.9 ns and the overshoot by 50 mV,
but the decision is 1.1 ns later and three comparators draw 9.8 uA more.

The chosen point is i1.6, the record's comparator: 1.6 uA at the trip point
at ss, RC of 351 um and the sense inverters of the record. It decides
6.58 ns after its copy crosses the tap, which with the copy's crossing at
7.77 ns leaves about 2.7 ns of the 17 ns of row 5 on the schematic for out's
tail. Its three comparators draw 21.1 uA at ff and 1.2 V with 20 uA of
input, 3.1 uA over the 18 uA of the supply table, which row 1 must find
elsewhere (a keep-alive of 1 uA saves about 5 uA). The row-5 study should
also carry i0.85, the point that stays inside the supply table's 18 uA
(17.4 uA) at the cost of a decision of 12.68 ns.

The following figures of the chosen point are not met yet, and each stands in
signoff/pending:

- the three comparators' 21.1 uA at ff, -40 C and 1.2 V against the 18 uA of
  the supply table (fukara:comparator_supply).
- Copy 3's cascode out of saturation for 2.91 ns during the step at ss, and
  copy 1's for 3.58 ns (fukara:comparator_step_window). The DC window holds,
  but only the row-5 study can show what the charge of that excursion does
  to the copier's gate line and to IX.

What the bench leaves out: the bias cell (every cascode gate and the fixed
clamps' gates are ideal), scaler4 (the taps are cascoded sinks of the bench),
the steering cells and out's load, and the capacitance of the wiring on the
nodes, which the row-5 study adds as a stated allowance.
