Copier
======

copier4 is the folder's input mirror and the only mirror between iin and out.
It is a wide-swing cascoded PMOS mirror with one input and N = 4 outputs of
equal size. Three outputs (icp1 to icp3) feed the comparators, and the fourth
(ix) goes to out. The mirror gate is joined to the input node iin, and the
cascode gates share the pin vcp, which the bias cell will drive.

Circuit
-------

Each of the five mirror devices (min, mcp1, mcp2, mcp3 and mix) has its source
at vdd, its gate at iin and its drain at an inner node (din, dcp1, dcp2, dcp3
and dix). A cascode device connects each inner node to its output. The input
cascode ends on iin, so the input current sets the shared gate voltage.

.. list-table:: Pins of copier4
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Kind
     - Meaning
   * - vdd
     - supply
     - sources, bulks and the ntap guard ring
   * - vcp
     - bias
     - gate of the five cascodes
   * - iin
     - analog input
     - input current drawn out of the pin, and the mirror gate. The scaler's
       keep-alive sink Ika will connect here.
   * - icp1 to icp3
     - analog output
     - comparator copies ICP, each with a matched keep-alive sink
   * - ix
     - analog output
     - output copy IX, with a matched keep-alive sink

Sizes
-----

The sizes are written in the sizing record designs/folder4/sized.json, which
``fukara size folder --folds 4 --fold-current 4u --vdd 1.2`` writes from the
device tables (doc/chars.rst). ``make sized`` runs that command.

.. list-table:: Device groups
   :header-rows: 1
   :widths: 18 16 10 10 10 36

   * - Group
     - Unit W / L
     - Fingers
     - Units
     - Device
     - Reason
   * - copier
     - 5.6 um / 1.4 um
     - 2
     - 4
     - 22.4 um / 1.4 um
     - the smallest gate line that meets the sigma budget of copy 3 at
       14 uA and fits the IX stack at ss
   * - copier_cascode
     - 20 um / 0.25 um
     - 4
     - 1
     - 20 um / 0.25 um
     - the smallest cascode that leaves the copier that gate line

All copier outputs have the size of the input device, as the budget of the
breakpoint error requires. The keep-alive current Ika is 2 uA, and the copier
input of the drawn copier4 is not boosted yet. The record also holds the two
boosters of the booster study (section Booster), and names the offset booster
as the copier's. Neither is drawn yet.

Sizing from the tables
----------------------

The copier is sized at the current and corner where each constraint is
decided.

.. list-table:: Constraints of the copier's sizing
   :header-rows: 1
   :widths: 30 25 45

   * - Constraint
     - Current and corner
     - Inequality
   * - headroom of the IX stack
     - (N + 1) IF + Ika = 22 uA, ss
     - copier vdsat + cascode vdsat + 50 mV at most vdd / 2 - 2 IF x 10 kOhm
       at the ss supply, which is 460 mV at 1.08 V
   * - mismatch of copy 3
     - (N - 1) IF + Ika = 14 uA, tt at 1.08 V
     - sigma of copy 3 against the input at most 0.095 uA, the copier line
       of the breakpoint budget

The ss supply is the nominal supply times 0.9. vdsat, gm/ID and Cgg/W are
looked up at VDS = 0.3 V, near the copier device's own. The sigma of copy 3 is
the pair sigma of two equal devices from the kit's mismatch model (the VT,
current-factor, W and L terms, doc section Estimates against the bench) with
the gm/ID that the tt table gives at 14 uA.

size searches copier devices of four units of two fingers, with fingers from
2.8 um (the narrowest that holds the routing tracks) to 10 um in steps of
50 nm and L from 0.5 um to 2 um in steps of 50 nm, and cascodes of one unit
of four fingers, with fingers from 5 um to 25 um in steps of 0.25 um and L
from 0.25 um to 1 um in steps of 50 nm. Of the copiers that meet the sigma
budget it takes, for each cascode, the one with the smallest gate line at ss
whose stack fits. The gate line keeps shrinking as the cascode grows and its
vdsat falls, but by less and less, so gate lines within 1 % of the smallest
count as equal and the smallest cascode among them is chosen. The record
holds the command, the SHA-256 of both tables it read and every figure below.

The copier ends up longer and narrower than the first-order 25 um by 1 um
device of the earlier record. At 14 uA and tt it runs at gm/ID 11.9 instead
of 14.1, which cuts the VT term of its mismatch by 16 % for the same area, so
31.4 um2 a device meet the budget where the plan's estimate at gm/ID 14
needed about 41 um2. The cost is the stack. The copier's vdsat at ss grows to
229 mV, and the cascode must come down to 171 mV, which a 0.25 um cascode
reaches at 20 um.

.. list-table:: Predicted figures of the sizing record
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - copier vdsat at ss, 22 uA
     - 229.1 mV
   * - cascode vdsat at ss, 22 uA
     - 170.8 mV
   * - IX stack at ss, with the 50 mV margin
     - 449.9 mV
   * - room for the IX stack at ss
     - 460 mV
   * - copier gm/ID at ss, 22 uA
     - 8.11
   * - copier gm/ID at tt and 1.08 V, 14 uA
     - 11.87
   * - sigma of copy 3 against the input, 14 uA
     - 0.0941 uA
   * - gate line at ss, 22 uA
     - 1243 fF
   * - gate line at tt, 22 uA
     - 1301 fF
   * - passive rise settling at ss, Ika 2 uA
     - 42.03 ns

The gate line is Cgg of the N + 1 copier devices, from Cgg/W of the table at
the device's own operating point. The tables' Cgg is the whole small-signal
gate capacitance, the intrinsic part and both overlaps (doc/chars.rst). The
passive rise settling is the estimate
of the section Estimates against the bench with that gate line and gm/ID.

The record also holds the systematic error of IX and of each comparator copy
at tt, 4, 8, 12 and 20 uA of signal plus Ika, with the copies at vdd / 2 and
IX at vdd / 2 + 80 mV as on the cell bench. The output cascode at out sees
the voltage of iin minus out more VSD than the input cascode. At equal
current its VSG therefore falls by gds / gm of the cascode times that
difference, the copier device's drain falls by as much, and the copier device
passes gds of the copier times that voltage more current. The copier
device's drain is taken at its vdsat at ss plus half the spare of the stack,
259 mV, which is where the cascode bias is meant to hold it.

Rows 3 and 5
------------

The copier's size trades row 3 against row 5. The table compares the first
record (25 um by 1 um, from a first-order calculation at gm/ID 12) with this
one. The bench figures of the first record are from the signoff run of commit
3687e53 and its predicted sigma from the estimate at commit 3a2d448, and those
of this record from the signoff run of commit 282302e and the record itself.
The schematic figures are operating points of tests/cases/copier4_op.sp.

.. list-table:: The trade between rows 3 and 5
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 25 um / 1 um
     - 22.4 um / 1.4 um
   * - gate area of one copier device
     - 25 um2
     - 31.4 um2
   * - sigma of copy 3 at 14 uA, predicted
     - 0.124 uA
     - 0.094 uA
   * - sigma of copy 3 at 14 uA, 40 extracted samples
     - 0.137 uA
     - 0.105 uA
   * - gate line at ss, 22 uA, schematic
     - 955 fF
     - 1247 fF
   * - passive rise settling at ss, Ika 2 uA, bench
     - 24.6 ns
     - 38.5 ns

Row 3 gains 0.030 uA of predicted sigma for 25 % more gate area and 31 % more
gate line, and the passive rise grows by 14 ns. Both gate lines in this table
include the overlaps. The one of the first record comes from the same
operating point (tests/cases/copier4_op.sp) run on its netlist of commit
3687e53. The regulated input must
now make IX about 2.7 times faster at ss than this passive copier, against
the 2.5 to 3 that the plan allows.

Predictions against ngspice
---------------------------

tests/test_predictions.py runs the operating point of the committed netlist
cells/copier4.spice (tests/cases/copier4_op.sp) with 22 uA drawn from iin, ix
held at 0.62 V at ss, the comparator outputs at vdd / 2 and vcp at
vdd - 0.72 V from an ideal source, and compares it with the record. It fails
when a figure is more than 10 % away from ngspice, so a factor of 2 in either
direction is caught. The gate line is the sum of cgg, cgsol and cgdol of the
20 copier units, since the model's operating-point variable cgg leaves out the
overlaps.
``make predictions`` runs these tests and prints every figure of this section,
and the figures shown are from its run at commit 0f29c5f.

.. list-table:: Predictions from the tables against the operating point of the schematic
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Corner
     - Tables
     - ngspice
     - Difference
   * - gate line
     - tt
     - 1301 fF
     - 1297 fF
     - +0.3 %
   * - gate line
     - ss
     - 1243 fF
     - 1247 fF
     - -0.3 %
   * - copier gm/ID
     - ss
     - 8.11
     - 8.063
     - +0.6 %
   * - copier vdsat
     - ss
     - 229.1 mV
     - 228.2 mV
     - +0.4 %
   * - cascode vdsat
     - ss
     - 170.8 mV
     - 172.3 mV
     - -0.9 %

At ss both devices of the IX stack are saturated at out = 0.62 V, with 17 mV
above vdsat on the copier and 43 mV on the cascode. The 50 mV margin of the
stack is split by vcp, which comes from an ideal source at vdd - 0.72 V here,
and the bias cell must hold the copier's share. The tables leave out the
cascode's body effect, so the cascode bias cannot be taken from them.

The systematic errors are compared with a dc run of the same netlist at tt
(tests/cases/copier4_error.sp), with vcp at vdd - 0.72 V. The comparison that
must hold is copy 3 at 12 uA, the third breakpoint, within a factor of 1.5
and of the right sign. The other points are shown with their state, and a
point outside the factor is a listed miss.

.. list-table:: Systematic error at tt from the tables against the schematic
   :header-rows: 1
   :widths: 30 18 18 14 20

   * - Figure
     - Tables
     - ngspice
     - Ratio
     - State
   * - IX at 4 uA
     - 0.00196 uA
     - 0.00194 uA
     - 1.01
     - within 1.5
   * - IX at 8 uA
     - 0.00293 uA
     - 0.00237 uA
     - 1.23
     - within 1.5
   * - IX at 12 uA
     - 0.00308 uA
     - 0.00230 uA
     - 1.34
     - within 1.5
   * - IX at 20 uA
     - -0.00116 uA
     - -0.00049 uA
     - 2.34
     - listed miss
   * - copy 3 at 4 uA
     - 0.00281 uA
     - 0.00297 uA
     - 0.94
     - within 1.5
   * - copy 3 at 8 uA
     - 0.00514 uA
     - 0.00465 uA
     - 1.10
     - within 1.5
   * - copy 3 at 12 uA
     - 0.00749 uA
     - 0.00633 uA
     - 1.18
     - within 1.5
   * - copy 3 at 20 uA
     - 0.01176 uA
     - 0.00983 uA
     - 1.20
     - within 1.5

IX at 20 uA is a listed miss. At 22 uA iin sits within a few mV of the 0.68 V
of ix, so the error is the small difference of two nearly equal voltages, and
the few mV by which the table's copier VSG differs from the schematic's
decide it. Every error stays below 0.02 uA, a tenth of the bound of row 2.

Gate line by a second method
----------------------------

The gate line is also measured from the imaginary part of an ac current,
which does not rest on the operating-point variables that the tables came
from. tests/cases/copier4_gate_ac.sp sets the operating point of the
committed netlist with 22 uA drawn from iin, as above, and then joins an ac
voltage source to iin at the voltage that the operating point gave it. The
five inner drains (din, dcp1 to dcp3 and dix) are held at ac ground by 1 F
to vdd, so every terminal but the gate is held, as for the Cgg of a table.
The capacitance is the imaginary part of the source's current at 1 MHz over
2 pi f. The same deck then frees the inner drains and measures iin as the
diode-connected input presents it. tests/test_gate_cap.py requires the record
within 2 % of the first figure at tt and ss, and requires a gate line 10 %
low, as the record was before the overlaps were counted, to fail the same
comparison. ``make predictions`` prints the figures of the table below, which
are from its run at commit 0f29c5f.

.. list-table:: Gate line from the tables against the ac current into iin
   :header-rows: 1
   :widths: 12 18 24 16 30

   * - Corner
     - Record
     - AC, inner drains held
     - Difference
     - AC, diode as it is
   * - tt
     - 1301 fF
     - 1309.7 fF
     - -0.7 %
     - 1225.8 fF
   * - ss
     - 1243 fF
     - 1260.0 fF
     - -1.4 %
     - 1188.0 fF

With the inner drains held the ac figure also holds the drain of the input
cascode, which sits on iin. At ss it adds about 13 fF to the 1247 fF of the
copier units' own cgg, cgsol and cgdol in the same operating point. With the
drains free, iin presents 72 fF less than its gates at ss, because the input
device's current returns to iin through the input cascode with the delay of
the node din, and that delay appears at iin as a smaller capacitance. The
passive mirror's dominant pole at 22 uA therefore lies near gm / 1188 fF at
ss. The same test compares one table point with the ac current of a single
device's gate source (tests/cases/gate_ac.sp): sg13_lv_pmos of W 5 um and
L 1 um at VSG 0.6 V and VSD 0.3 V, ss and 125 C, has 8.536 fF/um in the table
against 8.540 fF/um from the ac current, and an sg13_lv_nmos of L 0.5 um at
VGS 0.7 V and VDS 0.6 V at tt is compared in the same way.

Layout
------

The layout is drawn by fukara build with the kit's pmos PCell and has these
parts.

- Two rows of mirror units, each unit of two fingers sharing its sources with
  its neighbours at one gate pitch. The units are placed in the order of the
  table below, which gives every device its centroid at the array's centre.
- One dummy at each end of every row, with gate, source and drain at vdd.
- The mirror gates joined in poly between the two rows and contacted to one
  Metal1 rail, which runs to iin.
- A row of five cascodes, each of four fingers, with a dummy at each end.
  Each gate is contacted beyond the activ. Where the gate is shorter than the
  contact's poly pad, as for the 0.25 um cascode, the pad starts 230 nm from
  the activ and only the gate's own poly crosses that gap, because the kit
  keeps a wider poly at least 70 nm from the activ.
- Metal2 tracks over each row and Metal1 wires in a channel at the left.
- A closed ntap guard ring tied to vdd around everything, inside one NWell.

The rows are listed from the bottom up, and each unit is named by its device
(in for min, cp1 for mcp1 and so on). A dummy is a single finger.
tests/test_layout.py reads the same order from the drawn GDS and compares it
unit by unit with this table. The planted drawing with two units of the first
row exchanged (tests/faults/swapped_units.patch) must fail this comparison.

.. list-table:: Order of the mirror units in each row
   :header-rows: 1
   :widths: 14 86

   * - Row
     - Units from left to right
   * - Mirror 1
     - dummy in cp1 cp2 cp3 ix ix cp3 cp2 cp1 in dummy
   * - Mirror 2
     - dummy ix cp3 cp2 cp1 in in cp1 cp2 cp3 ix dummy
   * - Cascode
     - dummy in cp1 cp2 cp3 ix dummy

Pins are labelled on Metal2 (iin, icp1 to icp3 and ix), on Metal1 (vcp) and on
the ring's Metal1 (vdd). The signoff run at commit 282302e passed drc, lvs and
pex on copier4 and gave copier4.area_um2 = 891 um2, against the 10000 um2 of
the whole folder.

tests/test_layout.py reads the GDS that fukara build writes and extracts its
transistors with KLayout, naming each inner node after the output pin of the
cascode it feeds. From the drawing it requires that every mirror device holds
the same number of fingers with its centroid within 5 nm of the centre of the
array and of each row, that every row begins and ends with a device whose
gate, source and drain are on vdd and holds no other such device, and that the
devices, their nets and their sizes match the sizing record. Two planted
drawings must fail the centroid check, one with two neighbouring units of the
first row exchanged and one with the units grouped by device
(tests/faults/swapped_units.patch and tests/faults/grouped_drains.patch,
applied by the test to a copy of the sources).

Cell bench
----------

The copier cell bench measures copier4 alone, on the netlist that signoff
extracts from its layout, at every corner of the specification. Its input,
keep-alive current and cascode bias come from ideal sources of the bench, so
the figures belong to the mirror and not to the cells that will drive it.

.. list-table:: Decks of the copier cell bench
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - Stimulus
   * - benches/copier.sp
     - vcp at vdd - 0.72 V, icp1 to icp3 held at vdd / 2 and ix at
       vdd / 2 + 80 mV (0.62 V at ss) by ideal sources, whose currents are
       the copier's outputs. The input is an ideal sink of the signal plus
       the keep-alive current Ika through a 0 V source, so every output is
       compared with the current that really leaves iin. A dc sweep of the
       signal gives the mirror errors at 2 uA of Ika. At 20 uA of signal a
       sweep of ix from 0.54 V to 0.66 V gives the headroom, and an
       operating point at each voltage prints the devices' vds and vdsat. A
       pulse from 0 to 20 uA and back, with 100 ps edges and 200 ns at each
       level, runs at Ika of 0, 2 and 4 uA.
   * - benches/copier_match.sp
     - the same sources with 12 uA of signal and 2 uA of Ika, for the
       mismatch samples
   * - benches/copier_post.py
     - reads the step waveforms and the device table of each run and prints
       the settling figures and the saturation margins

The settling time follows the definition of the specification's benches. It
runs from the 50 % point of the input edge to the last time at which IX lies
outside a band of 0.16 uA around its final value, the mean over the last
20 ns of the level. The band is 2 % of the folder's 8 uA output step, which is
0.8 % of the 20 uA step of IX. The post script refuses a run whose IX steps by
less than half the input step, so a dead mirror cannot settle instantly.

The extracted netlist names its devices by number, so the margins are taken
from ngspice's device table after each operating point. The post script reads
the extracted netlist to find the devices of the IX stack by their terminals
(cascode between dix and ix with its gate on vcp, copier device between vdd
and dix with its gate on iin) and reports the least vds - vdsat over their
fingers.

Each figure has a stretch row of the project's own in signoff/folder4.toml.
The bounds come from the budgets of the folder.

.. list-table:: Bounds of the copier's stretch rows
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Bound
     - Source
   * - error of IX
     - within 0.2 uA
     - row 2, since IX is the only mirror between iin and out
   * - error of each comparator copy
     - within 0.1 uA
     - mean of the breakpoint budget
   * - vds - vdsat of the IX cascode and copier device
     - at least 0 mV
     - saturation of the IX stack
   * - rise settling of IX
     - at most 14 ns
     - IX's share of row 5 at ss
   * - fall settling of IX
     - at most 8 ns
     - the falling stretch row
   * - IX 8 ns after the falling edge
     - at most 0.16 uA
     - the settling band at 8 ns
   * - sigma of copy 3 against the input, 12 uA plus Ika
     - at most 0.095 uA (0.68 % of 14 uA)
     - copier line of the breakpoint budget

Results
-------

The tables below are from the signoff run of commit 282302e, on the extracted
copier4 with the copier of 22.4 um by 1.4 um of the sizing record. The
signoff run of commit 77059ea, after the tables gained the gate overlaps, gave
the same figures, because the sizes and the drawing did not change. The three
comparator copies agree with each other within 1 fA at every point, so they
share one line.

.. list-table:: Mirror error in uA, signoff run at commit 282302e
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - IX at 4 uA
     - 0.0021
     - 0.0022
     - 0.0042
     - 0.0036
     - 0.0013
     - +-0.2
   * - IX at 8 uA
     - 0.0024
     - 0.0009
     - 0.0063
     - 0.0039
     - 0.0015
     - +-0.2
   * - IX at 12 uA
     - 0.0023
     - -0.0019
     - 0.0083
     - 0.0039
     - 0.0009
     - +-0.2
   * - IX at 20 uA
     - -0.0005
     - -0.0169
     - 0.0115
     - 0.0028
     - -0.0050
     - +-0.2
   * - copies 1 to 3 at 4 uA
     - 0.0031
     - 0.0037
     - 0.0053
     - 0.0046
     - 0.0024
     - +-0.1
   * - copies 1 to 3 at 8 uA
     - 0.0047
     - 0.0039
     - 0.0086
     - 0.0060
     - 0.0040
     - +-0.1
   * - copies 1 to 3 at 12 uA
     - 0.0063
     - 0.0037
     - 0.0121
     - 0.0076
     - 0.0055
     - +-0.1
   * - copies 1 to 3 at 20 uA
     - 0.0098
     - 0.0010
     - 0.0193
     - 0.0114
     - 0.0084
     - +-0.1

.. list-table:: Headroom of the IX stack at 20 uA, signoff run at commit 282302e
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - IX error, out at 0.54 V (uA)
     - 0.01634
     - 0.001024
     - 0.02888
     - 0.01668
     - 0.01692
     - +-0.2
   * - IX error, out at 0.58 V (uA)
     - 0.01228
     - -0.006249
     - 0.02597
     - 0.01337
     - 0.0116
     - +-0.2
   * - IX error, out at 0.62 V (uA)
     - 0.007696
     - -0.01572
     - 0.02279
     - 0.009612
     - 0.005597
     - +-0.2
   * - IX error, out at 0.66 V (uA)
     - 0.002619
     - -0.02847
     - 0.01939
     - 0.005422
     - -0.001017
     - +-0.2
   * - cascode vds - vdsat, out at 0.54 V (mV)
     - 282.9
     - 121.2
     - 409.1
     - 260.9
     - 304.6
     - at least 0
   * - cascode vds - vdsat, out at 0.58 V (mV)
     - 243.4
     - 81.91
     - 369.5
     - 221.4
     - 265
     - at least 0
   * - cascode vds - vdsat, out at 0.62 V (mV)
     - 204
     - 42.72
     - 330
     - 181.9
     - 225.5
     - at least 0
   * - cascode vds - vdsat, out at 0.66 V (mV)
     - 164.4
     - 3.804
     - 290.4
     - 142.5
     - 186.1
     - at least 0
   * - copier vds - vdsat, out at 0.54 V (mV)
     - 52.57
     - 19
     - 98.72
     - 74.91
     - 30.79
     - at least 0
   * - copier vds - vdsat, out at 0.58 V (mV)
     - 51.85
     - 17.98
     - 98.09
     - 74.16
     - 30.1
     - at least 0
   * - copier vds - vdsat, out at 0.62 V (mV)
     - 50.66
     - 16.72
     - 97.42
     - 73.35
     - 29.36
     - at least 0
   * - copier vds - vdsat, out at 0.66 V (mV)
     - 50.23
     - 15
     - 96.72
     - 72.45
     - 28.55
     - at least 0

At the crossing of ff with 1.08 V and 125 C, outside the locked corners, the
IX cascode leaves saturation with out at 0.58 V and above while IX stays
within 0.03 uA of the input, so the rows copier_cascode_margin_out580, _out620
and _out660 are a listed miss at that crossing (vds - vdsat of -6.3, -44.3
and -80.7 mV in ``signoff sim signoff/folder4.toml copier --corner ff --at
vdd=1.08 --at temp=125`` at commit 8963041).

.. list-table:: Step settling of IX into 0.16 uA, signoff run at commit 282302e
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - rise settling, Ika 0 uA (ns)
     - 44.2
     - 50.2
     - 38.4
     - 43.7
     - 44.8
     - at most 14
   * - rise settling, Ika 2 uA (ns)
     - 32.5
     - 38.5
     - 28.9
     - 32.5
     - 32.8
     - at most 14
   * - rise settling, Ika 4 uA (ns)
     - 30.5
     - 36.3
     - 27.0
     - 30.3
     - 31.0
     - at most 14
   * - fall settling, Ika 0 uA (ns)
     - 106.6
     - 119.4
     - 98.7
     - 108.9
     - 103.8
     - at most 8
   * - fall settling, Ika 2 uA (ns)
     - 63.7
     - 77.3
     - 56.6
     - 65.6
     - 63.0
     - at most 8
   * - fall settling, Ika 4 uA (ns)
     - 50.0
     - 58.9
     - 44.6
     - 50.5
     - 49.8
     - at most 8
   * - IX 8 ns after the falling edge, Ika 0 uA (uA)
     - 7.7
     - 8.7
     - 7.0
     - 7.7
     - 7.7
     - at most 0.16
   * - IX 8 ns after the falling edge, Ika 2 uA (uA)
     - 7.2
     - 8.2
     - 6.5
     - 7.2
     - 7.2
     - at most 0.16
   * - IX 8 ns after the falling edge, Ika 4 uA (uA)
     - 6.8
     - 7.8
     - 6.0
     - 6.7
     - 6.8
     - at most 0.16

The mismatch row ran 40 samples at tt and 1.08 V with the kit's mismatch
library. Copy 3 against the input at 12 uA of signal and 2 uA of Ika, 14 uA in
the copier, has a sigma of 0.105 uA (0.752 %) against the copier line of
0.095 uA. A 40-sample sigma scatters by about 11 %, so further draws were run
with ``signoff sim signoff/folder4.toml copier_match --samples 200`` at the
same commit.

.. list-table:: Sigma of copy 3 at 14 uA, tt and 1.08 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Draw
     - Netlist
     - Samples
     - Sigma
   * - signoff run, seeds of the row
     - extracted
     - 40
     - 0.105 uA
   * - ``--seed 1000``
     - extracted
     - 200
     - 0.085 uA
   * - ``--seed 1000``
     - schematic
     - 200
     - 0.102 uA
   * - ``--seed 2000``
     - extracted
     - 200
     - 0.0975 uA
   * - ``--seed 2000``
     - schematic
     - 200
     - 0.0964 uA
   * - tests/cases/copier4_mismatch.sp, seeds 1 to 40
     - schematic
     - 40
     - 0.0942 uA

The prediction of the sizing record is 0.0941 uA. The root mean square of the
four draws of 200 samples, 800 samples in all, is 0.0954 uA, 1.4 % above the
prediction and 0.4 % above the copier line, well inside the scatter of about
2.5 % that 800 samples still leave. The copier therefore sits on its line of
the budget with no margin, and the 40-sample row can fall on either side of
it.

Keep-alive current
------------------

The keep-alive current shortens both steps, because the gate line never
starts from cut-off. At ss, 2 uA of Ika saves 11.8 ns of the rising step and
42.1 ns of the falling step against no keep-alive, and 4 uA saves a further
2.2 ns and 18.4 ns at the cost of another (N + 1) x 2 uA = 10 uA of supply
current. Neither brings the falling step near 8 ns, because the gate line
recharges only through the input device's own falling current. The sizing
record keeps 2 uA.

Estimates against the bench
---------------------------

src/fukara/predict.py holds three estimates for the passive copier.

- Settling of a diode-connected mirror. The gate line C is charged by the
  difference of the input current and the input device's current, so the time
  from a start current to the band is the integral of C dI / (gm(I) (I_final -
  I)) for the rising step and of C dI / (gm(I) (I - I_final)) for the falling
  step. gm/ID follows the EKV interpolation 2 / (n UT (1 + sqrt(1 + 4 IC))),
  fitted to the input device's gm/ID at one current. Far from the final
  current this is slewing at nearly the full input current, and close to it
  small-signal settling with C / gm. A rising step from cut-off starts from
  the copier's off current.
- The falling tail with no keep-alive, n UT C / t.
- The sigma of the copier pair, from the kit's mismatch constants. Each device
  adds (gm/ID A_VT)^2 / WL, A_beta^2 / WL and the W and L terms of its
  instances, where every finger is an instance of its own once extracted.

The inputs are the sizing record's gate line of 1243 fF and gm/ID of 8.11 at
22 uA at ss, and gm/ID of 11.87 at 14 uA at tt, all from the tables, and a
slope factor n of 1.25 (gm/ID at 10 nA gives 1.23 at tt and 1.26 at ss,
tests/cases/pmos_slope.sp). The off current of the copier at ss is 4.0 nA,
the first point of the step without keep-alive on the schematic.
``make predictions`` prints the estimates, and those below are from its run at
commit 0f29c5f. The bench figures are those of the
signoff run of commit 282302e in the section Results.

.. list-table:: Estimates against the bench at ss
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Estimate
     - Bench
     - Ratio
     - State
   * - rise settling, Ika 2 uA
     - 42.0 ns
     - 38.5 ns
     - 1.09
     - within 1.5
   * - rise settling, Ika 4 uA
     - 38.1 ns
     - 36.3 ns
     - 1.05
     - within 1.5
   * - rise settling from cut-off, no Ika
     - 61.6 ns
     - 50.2 ns
     - 1.23
     - within 1.5
   * - fall settling, Ika 2 uA
     - 104.3 ns
     - 77.3 ns
     - 1.35
     - within 1.5
   * - fall settling, Ika 4 uA
     - 74.3 ns
     - 58.9 ns
     - 1.26
     - within 1.5
   * - IX 8 ns after the falling edge, no Ika, n UT C / t
     - 6.66 uA
     - 8.71 uA
     - 0.77
     - within 1.5
   * - fall settling, no Ika
     - 375.8 ns
     - 119.4 ns
     - 3.15
     - listed miss
   * - sigma of copy 3 at 14 uA, tt and 1.08 V, 40 samples
     - 0.672 %
     - 0.752 %
     - 0.89
     - within 1.5

The settling estimates run up to 35 % long because they take the gate line at
its value at 22 uA, 1243 fF, while the gate capacitance of the 20 copier units
at ss falls to about 812 fF at 2 uA (the ss table). The falling step spends
most of its time at low current, so it is hit hardest. The tail at 8 ns is
23 % short because IX is still near 8.7 uA there, in moderate inversion,
where gm/ID lies below the 1 / (n UT) of the tail formula. The sigma of 40
extracted samples scatters by about 11 % around its true value, and 40
samples of the schematic in tests/test_copier_bench.py give 0.673 % against
the estimate's 0.672 %.

tests/test_copier_bench.py repeats every comparison of this table against the
schematic at ss on each run of the tests, and fails when an estimate lies more
than a factor of 1.5 from the bench. The listed miss stays in as an expected
failure. With no keep-alive IX is still falling at the end of the 200 ns
level, so the bench settles against that moving final value, while the
estimate settles against zero.

The same tests compare the post script's settling figures with ngspice's own
meas on the same step (tests/cases/copier4_step_meas.sp, within 0.05 ns), and
its saturation margins with the device probes of the schematic's operating
point (within 1 mV).

Rows 2, 3 and 5 at ss
---------------------

The passive copier of this record meets its share of row 2 and, by
prediction, its line of row 3, but it cannot meet row 5.

- Row 2. With 20 uA of signal at ss, IX is 0.016 uA from the input at
  out = 0.62 V, and no corner or out voltage moves it by more than 0.029 uA.
  The cascode keeps 43 mV and the copier device 17 mV above vdsat at ss with
  out at 0.62 V, and the cascode still keeps 4 mV at 0.66 V. These margins
  rest on vcp from an ideal source at vdd - 0.72 V, and the bias cell must
  deliver them.
- Row 3. The predicted sigma of copy 3 is 0.094 uA against the copier line of
  0.095 uA. The draws of the section Results scatter around it, and the
  40-sample row copier_copy3_sigma of the signoff run gives 0.105 uA, so the
  stretch row stays pending until the regulated input is drawn and the draw
  is judged again.
- Row 5. IX settles in 38.5 ns at ss with 2 uA of Ika against its share of
  14 ns, 24.5 ns short. The regulated input must therefore make IX about 2.7
  times faster at ss than this passive copier.
- The falling stretch. IX settles in 77.3 ns at ss with 2 uA of Ika against
  8 ns.

What the bench leaves out: the bias cell (vcp is ideal), the comparator nodes'
clamps (held at vdd / 2), the 10 kOhm load (out is held by a source), the
keep-alive sinks (ideal) and any source capacitance on iin.

Regulated input
---------------

The passive copier settles IX in 38.5 ns at ss, against the 14 ns that are its
share of row 5, so its gate line must be driven by a regulated input. The
input current arrives at a fast node of low impedance, and the error current
there is mirrored with a gain k onto the gate line, so that the loop's slow
pole lies near k gm / CG of the input device. Two candidate stages were
studied on the schematic. Both drive the gate line of copier4_core, the copier
of the sizing record with its gate line (pin gate) and the drain of its input
cascode (pin fast) brought out, which ``fukara build`` writes to
cells/copier4_core.spice.

.. list-table:: Candidate stages
   :header-rows: 1
   :widths: 16 28 56

   * - Candidate
     - Netlist
     - Circuit
   * - diode sense
     - benches/regulated/diode.spice (cell diode_stage), the netlist that
       ``fukara build`` wrote from the sizing record of the first attempt
     - a cascoded PMOS diode of two units at the fast node carries the bias
       current and any error current, a cascoded copy of one unit feeds a
       wide-swing NMOS mirror of one unit in and four out, and its output
       sinks from the gate line against a cascoded PMOS pull-up of two bias
       units. A cascoded NMOS sink takes one bias unit out of the fast node,
       so the copier's input device carries the input current alone.
   * - follower
     - benches/regulated/fvf.spice
     - a flipped voltage follower holds the fast node: a PMOS follower from
       the fast node with its gate at vss and a cascoded sink of one bias
       unit, and a PMOS shunt into the fast node whose gate is the follower's
       drain. A copy of the shunt feeds the same mirror of gain 2 and the
       same pull-up.

The gain of both is k = 2 and the bias unit is 3 uA. In both, the pin iin is
the source of an NMOS common-gate input device (3.8 um by 0.3 um) whose drain
is the fast node, so the source's capacitance on iin sets a pole of its own
outside the loop. The copier's input cascode stays in the loop, between the
input device's drain din and the fast node. It carries the input device's
current with the gate and size of the output cascodes, so din follows the
output cascodes' sources at every input. The pole that it adds at din lies
far above the crossover, because din carries only 34 fF at ss (Cin's source
and the input device's drains, from the ac admittance of din at 2 uA in an
exploratory run kept outside the project). In the diode
sense stage the sense diode and its copy sit under PMOS cascodes with a
common gate vbx, so both drains sit at vbx plus the same VSG at every input,
and every mirror of the stage is cascoded for the same reason.

The benches give the stage its bias from ideal sources, as the bias cell
will: 3 uA into ibias, vbn = 0.75 V on the input device's gate, vcn = 0.6 V
on the NMOS cascodes, vbx = vdd - 0.7 V on the sense cascodes and
vcpu = vdd - 0.75 V on the pull-up cascodes. vcp is vdd - 0.72 V, as on the
copier cell bench.

Study bench
~~~~~~~~~~~

benches/copier_study.sp runs one candidate at one corner. The outputs are
held as on the copier cell bench (the copies at vdd / 2, ix at
vdd / 2 + 80 mV), the input is an ideal sink of the signal plus 2 uA of Ika,
and 0 or 0.5 pF sits on iin. It prints the stage's supply current (its own
supply source, which also feeds ibias), the error of IX and the voltages of
iin and the fast node from a dc sweep, writes the loop gain at 0 and 20 uA
with 0 and 0.5 pF, the 0 to 20 uA step with 0 and 0.5 pF, and a step of
0.2 uA at 20 uA. benches/copier_study_match.sp runs 40 mismatch samples of
the stage with seeds 1 to 40 at tt and 1.08 V, with 12 uA of signal and Ika,
and prints the stage's own error on the copier's input, the current of the
input cascode minus the input. ``make study-copier`` runs both decks for both
candidates at the five corners, at ff with 1.2 V, and at ff with 1.2 V and
125 C, through studies/copier_study.py, and benches/copier_study_post.py
computes the figures from the written data.

The loop is broken at the gate line. The stage's output joins the copier's
gate line through 1 GH, which carries the bias but no ac current, and is held
at ac ground by 1 F. An ac current injected into the gate line then returns
through the stage into the 1 F capacitor, and the loop gain is minus the
returned current over the injected one. The phase margin is 180 degrees plus
its phase where its magnitude falls through 1, with the phase unwrapped from
the lowest frequency, and the smallest margin is taken if the magnitude
crosses 1 more than once. The method was cross-checked against the overshoot
of the 0.2 uA step at 20 uA with 0 pF, read as a loop of an integrator and one
pole: at ss the diode sense stage overshoots by 7.8 %, which gives
61.2 degrees, against 58.1 degrees from the loop gain, and the follower by
18.9 %, which gives 49.2 degrees, against 48.5 degrees.

Settling follows the copier cell bench: from the 50 % point of the input edge
to the last time IX lies outside 0.16 uA of its final value.

Results
~~~~~~~

Every figure below is from ``make study-copier`` at commit 5e75312, which
took 125 s of wall time with 2 jobs for 16 runs.

.. list-table:: Phase margin and crossover of the loop broken at the gate line
   :header-rows: 1

   * - Input, iin
     - diode sense, ss
     - diode sense, ff
     - follower, ss
     - follower, ff
   * - 0 uA, 0 pF
     - 73.6 deg, 14.0 MHz
     - 73.6 deg, 18.8 MHz
     - 68.3 deg, 14.3 MHz
     - 66.2 deg, 20.0 MHz
   * - 0 uA, 0.5 pF
     - 71.1 deg, 13.1 MHz
     - 72.4 deg, 18.2 MHz
     - 66.8 deg, 13.4 MHz
     - 65.5 deg, 19.4 MHz
   * - 20 uA, 0 pF
     - 58.1 deg, 41.4 MHz
     - 58.4 deg, 57.3 MHz
     - 48.5 deg, 38.4 MHz
     - 45.5 deg, 53.1 MHz
   * - 20 uA, 0.5 pF
     - 52.2 deg, 36.3 MHz
     - 54.7 deg, 52.9 MHz
     - 45.8 deg, 34.6 MHz
     - 44.2 deg, 49.5 MHz

.. list-table:: Steps at ss
   :header-rows: 1

   * - Figure
     - diode sense
     - follower
   * - IX rise into 0.16 uA, 0 pF
     - 17.5 ns
     - 21.4 ns
   * - IX rise into 0.16 uA, 0.5 pF
     - 37.0 ns
     - 36.1 ns
   * - IX fall into 0.16 uA, 0 pF
     - 69.3 ns
     - 73.3 ns
   * - IX fall into 0.16 uA, 0.5 pF
     - 82.9 ns
     - 83.6 ns
   * - IX 8 ns after the falling edge, 0 pF
     - 13.82 uA
     - 13.69 uA
   * - IX 8 ns after the falling edge, 0.5 pF
     - 14.70 uA
     - 14.86 uA
   * - overshoot of a 0.2 uA step at 20 uA, 0 pF
     - 7.8 %
     - 18.9 %
   * - margin from that overshoot
     - 61.2 deg
     - 49.2 deg

.. list-table:: Supply current at ff and 1.2 V, and voltages at ss and 1.08 V
   :header-rows: 1

   * - Figure
     - diode sense
     - follower
   * - stage supply current, 20 uA input
     - 16.5 uA
     - 18.1 uA
   * - stage supply current, 0 uA input
     - 16.5 uA
     - 18.0 uA
   * - iin at 0 uA, ss
     - 427 mV
     - 429 mV
   * - iin at 20 uA, ss
     - 298 mV
     - 299 mV
   * - fast node at 20 uA, ss
     - 594 mV
     - 614 mV

The error is IX minus the input, and its percentage is of the signal current.

.. list-table:: Error of IX with the stage
   :header-rows: 1

   * - Corner
     - diode sense, 4 uA
     - diode sense, 20 uA
     - follower, 4 uA
     - follower, 20 uA
   * - tt
     - 0.052 uA (1.30 %)
     - 0.044 uA (0.22 %)
     - 0.181 uA (4.52 %)
     - 0.172 uA (0.86 %)
   * - ss
     - 0.043 uA (1.07 %)
     - 0.014 uA (0.07 %)
     - 0.134 uA (3.35 %)
     - 0.103 uA (0.52 %)
   * - ff
     - 0.066 uA (1.65 %)
     - 0.072 uA (0.36 %)
     - 0.267 uA (6.67 %)
     - 0.272 uA (1.36 %)
   * - sf
     - 0.052 uA (1.31 %)
     - 0.047 uA (0.23 %)
     - 0.185 uA (4.62 %)
     - 0.178 uA (0.89 %)
   * - fs
     - 0.054 uA (1.34 %)
     - 0.043 uA (0.21 %)
     - 0.180 uA (4.50 %)
     - 0.169 uA (0.84 %)
   * - ff, 1.2 V
     - 0.054 uA (1.35 %)
     - 0.053 uA (0.26 %)
     - 0.219 uA (5.48 %)
     - 0.217 uA (1.09 %)
   * - ff, 1.2 V, 125 C
     - 0.236 uA (5.90 %)
     - 0.252 uA (1.26 %)
     - 0.436 uA (10.90 %)
     - 0.449 uA (2.24 %)

At ff with 1.2 V and 125 C the fast node of both stages sits so high (829 mV
at 0 uA for the diode sense stage) that the input cascode, whose source din is
only some 100 mV higher, leaves saturation. din then no longer follows the
output cascodes' sources, and IX errs by 0.24 to 0.25 uA.

.. list-table:: The crossing at ff, 1.2 V and 125 C
   :header-rows: 1

   * - Figure
     - diode sense
     - follower
   * - margin, 0 uA, 0 pF
     - 68.4 deg, 13.8 MHz
     - 62.6 deg, 14.5 MHz
   * - margin, 0 uA, 0.5 pF
     - 67.2 deg, 13.1 MHz
     - 62.1 deg, 13.8 MHz
   * - margin, 20 uA, 0 pF
     - 49.6 deg, 38.3 MHz
     - 43.0 deg, 36.0 MHz
   * - margin, 20 uA, 0.5 pF
     - 46.8 deg, 34.7 MHz
     - 41.8 deg, 33.1 MHz
   * - IX rise, 0 pF
     - 18.6 ns
     - 30.3 ns
   * - IX rise, 0.5 pF
     - 35.0 ns
     - 38.4 ns
   * - IX fall, 0 pF
     - 70.1 ns
     - 69.1 ns
   * - IX 8 ns after the falling edge, 0 pF
     - 14.07 uA
     - 13.74 uA
   * - stage supply current, 20 uA
     - 16.7 uA
     - 18.9 uA
   * - iin at 0 uA
     - 534 mV
     - 534 mV
   * - iin at 20 uA
     - 402 mV
     - 403 mV
   * - fast node at 0 uA
     - 829 mV
     - 831 mV

.. list-table:: The stage's error over 40 mismatch samples at tt and 1.08 V, 14 uA
   :header-rows: 1

   * - Figure
     - diode sense
     - follower
   * - mean of the stage's error on the copier input
     - 0.019 uA
     - 0.101 uA
   * - sigma of the stage's error
     - 0.668 uA
     - 0.449 uA
   * - sigma of copy 3 against the input
     - 0.653 uA
     - 0.474 uA

Choice
~~~~~~

The diode sense stage was chosen, and the sizing record held it until the
booster replaced it (section Booster). At ss it
keeps 58.1 degrees at 20 uA with no source capacitance where the follower
keeps 48.5 degrees, settles IX in 17.5 ns where the follower takes 21.4 ns,
draws 16.5 uA at ff and 1.2 V against 18.1 uA, and errs by 0.07 uA or less at
the five corners where the follower errs by up to 0.27 uA. The follower's own
loop, between its follower and its shunt, adds the lag of a second node at
the same bias current, which the diode avoids. The cause of its larger error
was not isolated.

The stage's groups were sized by ``fukara size`` from the tables, each unit at
a gm/ID at ss with its own current at balance (the bias unit of 3 uA, or half
of it in the sense diode, its copy and the mirror).

.. list-table:: The regulated input as the sizing record held it
   :header-rows: 1
   :widths: 22 14 16 12 36

   * - Group
     - Type
     - Unit W / L
     - Units
     - gm/ID at ss
   * - input
     - NMOS
     - 3.8 um / 0.3 um
     - 1
     - 11 at 22 uA
   * - sense
     - PMOS
     - 0.8 um / 0.4 um
     - 2
     - 10
   * - sense_cascode
     - PMOS
     - 1.85 um / 0.2 um
     - 2
     - 16
   * - copy
     - PMOS
     - 0.8 um / 0.4 um
     - 1
     - 10
   * - copy_cascode
     - PMOS
     - 1.85 um / 0.2 um
     - 1
     - 16
   * - mirror_in, mirror_out
     - NMOS
     - 0.25 um / 0.3 um
     - 1, 4
     - 11
   * - mirror_cascode
     - NMOS
     - 0.9 um / 0.3 um
     - 1 for each mirror unit
     - 16
   * - bias
     - NMOS
     - 1.35 um / 2 um
     - 1 each for the reference, the fast node's sink and the pull-up's
       reference
     - 8
   * - bias_cascode
     - NMOS
     - 3.75 um / 0.5 um
     - 1 for each bias unit
     - 17
   * - pullup_ref, pullup
     - PMOS
     - 6 um / 2 um
     - 1, 2
     - 9.25
   * - pullup_cascode
     - PMOS
     - 3.05 um / 0.5 um
     - 1 for each pull-up unit
     - 11.75

The gain k is the copy's units over the sense's times the mirror's output
units over its input units, and the pull-up must hold k bias units, or the
gate line would balance at another current in the sense diode.

Loop estimate
~~~~~~~~~~~~~

src/fukara/predict.py estimates the loop as an integrator k gm / (s CG) with
one pole g / C for each fast node inside it, where g is gm/ID times the
node's bias current. The crossover solves a loop gain of 1, and the margin is
90 degrees less the phase of the poles there. tests/test_copier_study.py
takes gm/ID of the input device and the gate line from the sizing record,
gm/ID of the sense diode and the mirror from the targets that the stage was
sized to, which the test module holds since the stage left the record, and the
capacitances of the fast node and the mirror's input node from their ac
admittance at 100 MHz (tests/cases/copier4_stage_loop.sp, at ss and 22 uA),
and compares the estimate with the loop gain of the same deck. It fails when
either figure lies more than a factor of 1.5 from the bench.

.. list-table:: Loop estimate against the loop gain at ss, 20 uA and 0 pF
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Estimate
     - Bench
     - Ratio
   * - integrator k gm / CG
     - 45.7 MHz
     -
     -
   * - fast node, 3 uA, 28.5 fF
     - 1054 Mrad/s
     -
     -
   * - mirror input, 1.5 uA, 5.2 fF
     - 3183 Mrad/s
     -
     -
   * - crossover
     - 44.0 MHz
     - 41.4 MHz
     - 1.06
   * - phase margin
     - 70.3 degrees
     - 58.1 degrees
     - 1.21

The same tests require the chosen stage to hold IX within 0.08 uA of the
input at ss and 22 uA, and keep two listed misses that do not fail the tests:
the same bound at ff with 1.2 V and 125 C, and a sigma of the stage's own
error of at most 0.026 uA over 40 samples, the share of the breakpoint
budget that the copier, scaler and comparator lines leave. The figures that
benches/copier_study_post.py computes (margin and crossover, settling, the
overshoot and its margin) are checked on synthetic traces with known answers,
and a missing or garbled file must fail.

The estimate leaves out the copier itself. With an ideal stage (the fast node
held by a voltage source and its current mirrored by an ideal gain of 3) the
schematic copier keeps only 75 degrees at 20 uA at ss, not 90, in an
exploratory run kept outside the project. That lag comes from the delay of din
and the input device's own charge, which the estimate's two poles do not
hold.

Row 5 and the first attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

No candidate reaches the plan's point. The chosen stage settles IX in 17.5 ns
at ss with no source capacitance and 37.0 ns with 0.5 pF, against about
14 ns. It keeps 58.1 and 52.2 degrees at 20 uA against 60 at ss, and 49.6 and
46.8 degrees at ff with 1.2 V and 125 C. It draws 16.5 uA at ff and 1.2 V,
0.5 uA over the supply table's 16 uA. Its error of IX meets 0.08 uA at the
five corners, at 0.072 uA at most, but not at ff with 1.2 V and 125 C. These
figures are recorded as the first attempt at row 5, on the schematic. Because
row 5 is defined on the extracted folder, this attempt is not one of the
row's three attempts, which must each run on an extracted path.

Row 5's budget at ss was the copy's rise to its tap, the comparator's
decision and out's settling after the last steer, 17 ns together on the
schematic, with IX itself expected at about 14 ns. IX now takes 17.5 ns alone
with the specification's ideal source, so the regulated input's line is
3.5 ns short before the comparator's line is counted, and 23 ns short with
0.5 pF on iin.

The line that is short is the stage's speed for its current. With 3 uA in the
sense diode, whose VSG is fixed by the fast node's voltage, the fast node's
pole lies near 1050 Mrad/s, so k = 2 already costs 14 degrees there and the
copier another 15. In exploratory runs of an earlier sizing of the same stage
(a sense diode of 1.5 um, kept outside the project), k = 2.5 raised the
crossover at ss from 41 to 50 MHz and cut the margin at 20 uA from 54 to 44
degrees, and k = 3 gave 59 MHz and 34 degrees. With 0.5 pF on iin IX
overshoots to 25.7 uA at ss, 3.7 uA above its final value, and rings for some
20 ns (study run at commit 5e75312). The large-signal cause of that ringing
was not isolated in this study.

The stage's mismatch is the larger problem. Its own error on the copier's
input has a sigma of 0.67 uA over 40 samples, against a whole breakpoint
budget of 0.110 uA, because the mirror that sets the sense diode's current at
balance is of minimum size for speed (0.25 um by 0.3 um). Every copier output
carries the same error, so it moves every breakpoint of a sample together.
A stage whose balance is set by devices large enough for the budget (about
150 um2 for each NMOS mirror device at gm/ID 11 for a pair sigma of 0.5 %)
would put more than a picofarad on the mirror's input node. The next attempt must therefore take
the stage's bias current out of the copier's input device, or trim it, and
is recorded in signoff/pending with these figures.

Booster
-------

The regulated input of the first attempt is ruled out by its own offset. Its
class-A stage balances the sense diode's bias against a 1:4 mirror of
minimum-size devices, so the mismatch of that mirror lands on the copier's
input and moves every copy and every breakpoint together, by 0.67 uA sigma
over 40 samples at tt and 1.08 V. Larger mirror devices would lower the
offset only as fast as they load the mirror's node, so no sizing of such a
stage brings the offset near the 0.03 uA that the breakpoint budget leaves.
The copier therefore stays a passive diode-connected mirror at DC, and a
booster that is cut off at rest drives its gate line while the error is
large. The booster carries no current into the gate line or into the fast
node at rest, so IX's DC error is the passive copier's own.

Circuit
~~~~~~~

The booster cell holds the copier's input device, the resistor that joins
the fast node to the gate line, two clamps and the booster. It connects to the
pins gate and fast of copier4_core. The input device is an NMOS
common-gate device whose source is the pin iin and whose drain is the fast
node. The rppd resistor carries no DC current, since only gates hang on the
gate line, so at rest the gate line sits at the fast node's voltage and the
copier is the diode-connected mirror. During a step the error current of
the input device flows through the resistor, and the gate line moves away
from the fast node by the resistor's drop. Two NMOS diodes, one each way
between the fast node and the gate line, limit that drop to about one
threshold. At rest they carry nothing, because both of their ends sit at the
same voltage.

The booster compares the two ends of the resistor through sense copies of
the copier device, each four units of the copier's length. One copy has its
gate on the gate line and feeds an NMOS diode, the other has its gate on the
fast node and feeds the comparison node x, where a mirror of the diode sinks
the gate copy's current. Past a dead zone the excess of the fast copy over
the gate copy flows into an excess diode at x, and a mirror of that diode
pulls the gate line down through a PMOS switch. An inverter on x drives the
switch's gate, so that at rest the switch sees the supply on its gate and
the gate line on its source and carries a few femtoamperes at ss and under
a picoampere at ff, 1.2 V and 125 C.

.. list-table:: Booster arrangements
   :header-rows: 1
   :widths: 14 30 56

   * - Arrangement
     - Netlist
     - Dead zone and drive
   * - ratio
     - cells/copier4_boost_ratio.spice
     - the plan's arrangement: the mirror at x sinks 5/4 of the gate copy's
       current, so the pull-down conducts once the fast copy carries a
       quarter more. A second comparison in the other sense drives a
       PMOS pull-up through a second mirror and a switch, for the falling
       step. The drive is the excess, mirrored.
   * - offset
     - cells/copier4_boost_offset.spice
     - the project's own choice: the mirror at x sinks the gate copy's
       current one to one, and a sink of the bias current on the pin bias
       sets the dead zone. The same bias, mirrored, limits the pull-down's
       current, so the drive tapers with the excess and never passes 15
       bias currents. It has no pull-up, and the falling step is passive.

.. list-table:: Pins of the booster cells
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Kind
     - Meaning
   * - vdd, vss
     - supply
     - the booster's supply, kept apart from the copier's on the benches so
       that its current can be read
   * - gate
     - analog
     - the copier's gate line, pin gate of copier4_core
   * - fast
     - analog
     - the input cascode's drain, pin fast of copier4_core
   * - iin
     - analog input
     - the source of the input device, the folder's input pin
   * - vbn
     - bias
     - gate of the input device, 0.75 V from an ideal source on the benches
   * - bias
     - bias
     - offset booster only: a current into the pin sets the dead zone and
       the drive limit, 0.491 uA from an ideal source on the benches until
       the bias cell provides it

Sizes
~~~~~

``fukara size folder`` writes both boosters into the sizing record
(designs/folder4/sized.json, section boosters), names the offset booster as
the copier's, and ``fukara build`` writes their netlists. The sense copies,
the resistor and the drive come from the tables. The other groups are fixed
sizes chosen in the study.

.. list-table:: The offset booster in the sizing record
   :header-rows: 1
   :widths: 16 10 16 8 50

   * - Group
     - Type
     - Unit W / L
     - Units
     - Reason
   * - input
     - NMOS
     - 3.8 um / 0.3 um
     - 1
     - gm/ID 11 at ss with 22 uA, as in the first attempt
   * - sense
     - PMOS
     - 0.5 um / 1.4 um
     - 4
     - the narrowest copy whose comparison keeps the dead zone 4.5 sigma of
       its own mismatch wide at 4 and at 20 uA (8.5 % sigma of the copy
       current at 4 uA, from the kit's mismatch model at tt)
   * - mirror, compare
     - NMOS
     - 0.15 um / 2 um
     - 4 and 4
     - long and narrow, so that their current mismatch stays near that of
       the copies while the diode node remains fast
   * - offset
     - NMOS
     - 0.3 um / 4 um
     - 1, and 1 for the reference diode
     - the bias current, 0.25 of the copy current at 20 uA, so 0.491 uA
   * - excess
     - NMOS
     - 0.3 um / 0.5 um
     - 1
     - the diode that takes the excess at x
   * - pull
     - NMOS
     - 0.15 um / 0.5 um
     - 4
     - the taper of the drive below its limit
   * - limit
     - NMOS
     - 0.3 um / 4 um
     - 15
     - one bias current a unit, 7.37 uA, the drive that moves the gate
       line's charge (1243 fF over 198 mV at ss) in 14 ns beside the mean
       error current
   * - enable_n, enable_p, switch
     - NMOS, PMOS, PMOS
     - 2 / 0.13, 0.15 / 1 and 2 / 0.5 um
     - 1 each
     - an inverter of low trip point and the switch it drives
   * - clamp
     - NMOS
     - 1 um / 0.13 um
     - 1 each way
     - limits the fast node's dip to about one threshold
   * - resistor
     - rppd
     - 0.5 um / 59 um
     - 1
     - the longest resistor that keeps the passive loop of gate line and
       fast node at a damping of 1 at ff with res_bcs (33.8 kOhm at ss with
       res_wcs, 27.7 kOhm with res_bcs)

The ratio booster has the same fixed groups. Its ratio costs a wider sense
copy, 1.45 um, because the ratio's margin is relative and must hold at
4 uA, where the copies' gm/ID is highest. Its fast node therefore carries
about three times the capacitance, and the damping rule gives it 33 um of
rppd. The drive rule gives it one pull unit, and its pull-up path has the
pull-down's sizes.

The passive loop is the second-order loop of the gate line CG and the fast
node Cf joined by the resistor R, whose characteristic polynomial is
R Cf CG s^2 + (Cf + CG) s + gm. The record's resistor is the longest on a
1 um grid for which (Cf + CG) / (2 sqrt(gm R Cf CG)) is at least 1 at ff with
res_bcs, with Cf the copies' gate capacitance from the tables plus 30 fF for
the input device, the input cascode, the clamps and half the resistor. The
study's admittance of the fast node gives 44.3 fF for the offset booster at
ss, against 52.2 fF in the record.

Study bench
~~~~~~~~~~~

``make study-booster`` runs studies/booster_study.py on the committed
netlists. Every deck holds copier4_core with its copies at vdd / 2 and ix at
vdd / 2 + 80 mV, an ideal input sink of the signal plus 2 uA of Ika and the
booster's bias from ideal sources. The passive copier is the same bench with
the offset booster's input device and resistor and nothing else.

.. list-table:: Decks of the booster study
   :header-rows: 1
   :widths: 32 68

   * - Deck
     - What it runs
   * - benches/booster.sp
     - at one corner: IX's error, the booster's supply and outputs and the
       pin's voltage at 0, 4 and 20 uA; the 0 to 20 uA step with 100 ps
       edges, 0 and 0.5 pF on iin, ix held and through 10 kOhm to vdd / 2;
       the 5 ns ramp; 0.2 uA steps at 2 and at 20 uA; and a 1.2 us run for
       IX's level 200 ns and 1 us after the rising edge
   * - benches/booster_fast.sp
     - the fast node's capacitance at 20 uA, from its admittance at 100 MHz
   * - benches/booster_spread.sp
     - the step alone, for the spread table
   * - benches/booster_edges.sp, booster_edges_match.sp
     - the edge stimulus at one corner, and over 40 mismatch samples (seeds
       1 to 40) at tt and 1.08 V
   * - benches/booster_match.sp
     - IX's error and the booster's outputs at 4 and at 20 uA over 40
       samples (seeds 1 to 40) and 200 samples (seeds 1001 to 1200) at tt
       and 1.08 V. The booster is placed after the copier, so that the
       copier's devices draw the same mismatch with the booster and without
       it, and the passive copier runs on the same seeds
   * - tests/cases/booster_dead_zone.sp
     - the offset booster open loop at ss with res_bcs: the gate line held
       at its voltage at 20 uA and the fast node swept below it, for the
       dead zone at which the pull-down passes 0.1 uA

benches/booster_post.py computes the figures. Settling is counted from the
50 % point of the input edge to the last time IX lies outside 0.16 uA of its
final value, the mean of the last 20 ns of the level. A booster output is on
above 0.1 uA and off again below 0.02 uA. The hand-over error is IX's error
at the pull-down's last release on the ramp, less its final error. The edge
stimulus holds steps of 1.2 and 2 times the record's release error (1.045 uA
for the offset booster, 1.86 uA for the ratio) up from 0 and down from
20 uA, ramps of 0.1 and 0.3 uA/ns up and down, and three periods of the
5 MHz sine from 0 to 20 uA. For each edge it counts the on intervals of each
output and IX's peak-to-peak from the last release (or from the end of a
ramp) to the end of the window. An output that is on in the last 50 ns of a
window, or more than twice in one half period of the sine, counts as
toggling.

Results
~~~~~~~

Every figure of this section is from ``make study-booster`` at commit
792c7b1, which took 2085 s of wall time with 2 jobs for 174 runs. The passive
copier is listed beside the boosters.

.. list-table:: IX's settling into 0.16 uA at ss, ideal source unless stated
   :header-rows: 1

   * - Figure
     - offset
     - ratio
     - passive
   * - rise, 0 pF
     - 24.3 ns
     - 36.3 ns
     - 35.6 ns
   * - rise, 0.5 pF
     - 43.2 ns
     - 44.5 ns
     - 47.4 ns
   * - rise, ix through 10 kOhm, 0 and 0.5 pF
     - 24.3 and 43.6 ns
     - 36.5 and 44.7 ns
     - 35.9 and 47.7 ns
   * - fall, 0 and 0.5 pF
     - 72.4 and 75.2 ns
     - 78.9 and 86.7 ns
     - 71.7 and 74.7 ns
   * - IX's overshoot of its final value, 0 and 0.5 pF
     - 0.42 and 2.99 uA
     - 0.95 and 1.31 uA
     - 0 and 1.60 uA
   * - rise on the 5 ns ramp, from its midpoint, 0 and 0.5 pF
     - 24.4 and 43.2 ns
     - 36.4 and 44.5 ns
     -

.. list-table:: Rise with 0 pF and IX's overshoot at every corner
   :header-rows: 1

   * - Corner
     - offset
     - ratio
     - passive
   * - tt
     - 24.8 ns, 2.54 uA
     - 30.2 ns, 1.60 uA
     - 30.3 ns, 0
   * - ss
     - 24.3 ns, 0.42 uA
     - 36.3 ns, 0.95 uA
     - 35.6 ns, 0
   * - ff
     - 21.6 ns, 2.33 uA
     - 26.5 ns, 1.89 uA
     - 26.9 ns, 0
   * - sf
     - 25.5 ns, 2.85 uA
     - 30.2 ns, 1.55 uA
     - 30.2 ns, 0
   * - fs
     - 23.0 ns, 1.22 uA
     - 30.5 ns, 1.59 uA
     - 30.6 ns, 0
   * - ss with res_bcs
     - 17.2 ns, 0
     - 26.7 ns, 0.19 uA
     - 36.3 ns, 0
   * - ff, 1.2 V
     - 21.9 ns, 2.42 uA
     - 26.8 ns, 2.02 uA
     - 26.9 ns, 0
   * - ff, 1.2 V, 125 C
     - 28.6 ns, 2.67 uA
     - 31.0 ns, 0.56 uA
     - 35.4 ns, 0

The spread table is the rise with 0 pF at each MOS corner, at its locked
supply and temperature, with each of rppd's three sections, for the record's
drive and for one unit more and one unit less of each drive (pull and limit
for the offset booster, pull and pull-up for the ratio booster, whose single
pull unit has no variant with one unit less).

.. list-table:: Spread table of the offset booster, rise in ns
   :header-rows: 1

   * - Drive
     - tt wcs, typ, bcs
     - ss wcs, typ, bcs
     - ff wcs, typ, bcs
     - sf wcs, typ, bcs
     - fs wcs, typ, bcs
   * - record
     - 25.2, 24.8, 23.9
     - 24.3, 20.9, 17.2
     - 22.5, 22.2, 21.6
     - 25.9, 25.5, 24.8
     - 24.1, 23.0, 21.0
   * - pull - 1
     - 25.1, 24.5, 23.4
     - 23.8, 19.9, 17.3
     - 22.4, 21.9, 21.0
     - 25.7, 25.1, 24.0
     - 24.0, 22.7, 20.5
   * - pull + 1
     - 25.3, 24.9, 24.1
     - 24.6, 21.5, 17.1
     - 22.5, 22.4, 21.9
     - 26.1, 25.8, 25.3
     - 24.2, 23.1, 21.3
   * - limit - 1
     - 25.3, 24.8, 23.9
     - 24.3, 20.9, 17.2
     - 22.5, 22.2, 21.5
     - 25.9, 25.5, 24.7
     - 24.1, 23.0, 21.0
   * - limit + 1
     - 25.2, 24.7, 23.9
     - 24.3, 21.0, 17.2
     - 22.5, 22.3, 21.7
     - 25.9, 25.5, 24.9
     - 24.1, 23.0, 21.0

The offset booster's worst entry is 26.1 ns (sf with res_wcs and one pull
unit more) and its best 17.1 ns (ss with res_bcs and one pull unit more). The
ratio booster's worst is 37.0 ns (ss with res_wcs and one pull unit more)
and its best 24.5 ns (ff with res_typ and one pull unit more). The limit's
unit either way moves no entry by more than 0.1 ns, because the PMOS switch
and the pull units already hold the drive near the limit at ss and below it
at the faster corners.

.. list-table:: Hand-over on the 5 ns ramp at ss, IX's error at the last release
   :header-rows: 1

   * - Figure
     - offset
     - ratio
   * - res_wcs, 0 pF
     - -0.42 uA
     - -0.93 uA
   * - res_bcs, 0 pF
     - 0.02 uA
     - -0.14 uA
   * - res_wcs, 0.5 pF
     - -2.92 uA
     - -1.30 uA
   * - res_bcs, 0.5 pF
     - -1.75 uA
     - -0.41 uA
   * - dead zone over the resistor from the record, res_wcs and res_bcs
     - 0.86 and 1.05 uA
     - 1.53 and 1.86 uA
   * - fast node's capacitance at 20 uA, from its admittance
     - 44.3 fF
     - 154 fF
   * - fast node's steepest climb after its dip, 0 pF
     - 42 mV/ns
     - 15 mV/ns
   * - fast node's lowest voltage during the step, 0 pF
     - 179 mV
     - 387 mV

A negative hand-over error means that IX had already passed its final value
when the pull-down let go. With the ideal source the fast node still climbs
at the release, and the current that recharges it makes the resistor's drop
read a larger error than IX carries, so the booster lets go late, as the
review foresaw (R34). On a quasi-static edge with 0.5 pF the offset booster
lets go 2.9 uA past IX's final value, and IX then takes 43 ns.

.. list-table:: 0.2 uA steps at 2 and at 20 uA of signal, overshoot of IX
   :header-rows: 1

   * - Corner, source capacitance
     - offset, 2 uA
     - offset, 20 uA
     - ratio, 2 uA
     - ratio, 20 uA
   * - ss, 0 pF
     - 0.007 %
     - 0.000 %
     - 0.018 %
     - 0.47 %
   * - ss, 0.5 pF
     - 0.004 %
     - 1.47 %
     - 0.027 %
     - 1.52 %
   * - ff, 0 pF
     - 0.000 %
     - 0.004 %
     - 0.001 %
     - 1.51 %
   * - ff, 0.5 pF
     - 0.000 %
     - 0.88 %
     - 0.002 %
     - 2.18 %

No 0.2 uA step turns any booster output on, at any of the eight corners of
the main runs, so these overshoots are the passive loop's own, and the
passive loop does not ring.

The edge cases count the on intervals of each output. Neither booster
toggles in any case, at ss or ff, with 0 or 0.5 pF, or in any of the 40
mismatch samples. The offset booster's steps of 1.25 and 2.09 uA up from 0
and down from 20 uA never turn it on, because its dead zone on the bench is
twice the tables' (see Estimates against the bench), so those steps settle
passively. It turns on for the 0.3 uA/ns ramp up, 3 times at ss with 0 pF,
2 times with 0.5 pF and at most 3 times over the samples, and for the sine
at most twice in one half period at ss and over the samples. At ff it never
turns on. The ratio booster turns on once for the step of 3.72 uA back up to
20 uA at ss and in the samples, once for the 0.3 uA/ns ramp up (twice in the
samples), its pull-up once for that ramp down, and each output once in a
half period of the sine at ss.

.. list-table:: Edge cases, on intervals and IX's peak-to-peak after the last release
   :header-rows: 1

   * - Case
     - offset, ss 0 pF
     - offset, ss 0.5 pF
     - offset, 40 samples
     - ratio, ss 0 pF (pull, pull-up)
     - ratio, 40 samples
   * - 0.3 uA/ns ramp up
     - 3, 0.25 uA
     - 2, 2.55 uA
     - 3, 2.16 uA
     - 1 and 0, 0.41 uA
     - 2 and 0, 2.57 uA
   * - 0.3 uA/ns ramp down
     - 0, 0.002 uA
     - 0, 0.002 uA
     - 0, 0.001 uA
     - 0 and 1, 3.44 uA
     - 0 and 1, 3.71 uA
   * - step back up to 20 uA from 20 uA less twice the release error
     - 0, 0.000 uA
     - 0, 0.000 uA
     - 0, 0.000 uA
     - 1 and 0, 0.28 uA
     - 1 and 0, 0.77 uA
   * - 5 MHz sine, most in one half period
     - 2
     - 2
     - 2
     - 1 and 1
     - 1 and 1
   * - every other case
     - 0
     - 0
     - 0
     - 0 and 0
     - 0 and 0

The peak-to-peak after a ramp includes IX's own settling after the ramp's
end, which is why it reaches 2.6 uA with 0.5 pF.

.. list-table:: IX's error at 4 and 20 uA, booster against the passive copier
   :header-rows: 1

   * - Corner
     - offset
     - ratio
     - passive
   * - tt
     - 0.0019, -0.0005 uA
     - 0.0019, -0.0005 uA
     - 0.0019, -0.0005 uA
   * - ss
     - 0.0022, -0.0171 uA
     - 0.0021, -0.0171 uA
     - 0.0022, -0.0170 uA
   * - ff
     - 0.0041, 0.0115 uA
     - 0.0041, 0.0114 uA
     - 0.0041, 0.0115 uA
   * - sf
     - 0.0035, 0.0028 uA
     - 0.0035, 0.0027 uA
     - 0.0035, 0.0028 uA
   * - fs
     - 0.0013, -0.0050 uA
     - 0.0013, -0.0050 uA
     - 0.0013, -0.0050 uA
   * - ff, 1.2 V
     - 0.0031, 0.0045 uA
     - 0.0031, 0.0045 uA
     - 0.0031, 0.0045 uA
   * - ff, 1.2 V, 125 C
     - 0.0541, 0.0242 uA
     - 0.0541, 0.0241 uA
     - 0.0541, 0.0243 uA

Both boosters stay within 0.0002 uA of the passive copier at every corner,
and at ff, 1.2 V and 125 C the offset booster's pull-down carries 0.5 pA at
4 uA and 0.03 pA at 20 uA. The DC error of 0.054 uA at 4 uA there is the
passive copier's own.

.. list-table:: Mismatch at tt and 1.08 V
   :header-rows: 1

   * - Figure
     - offset
     - ratio
   * - samples with an output above 1 nA at 4 or 20 uA, seeds 1 to 40
     - 0 of 40
     - 0 of 40
   * - the same, seeds 1001 to 1200
     - 0 of 200
     - 0 of 200
   * - sigma of IX's error at 20 uA, 40 samples, booster and passive
     - 0.1184 and 0.1183 uA
     - 0.1184 and 0.1183 uA
   * - sigma of IX's error at 20 uA, 200 samples, booster and passive
     - 0.1132 and 0.1132 uA
     - 0.1132 and 0.1132 uA
   * - sigma of the difference on the same samples, 40 and 200, at 20 uA
     - 0.00036 and 0.00001 uA
     - 0.00036 and 0.00001 uA
   * - sigma at 4 uA, booster and passive, 200 samples
     - 0.0509 and 0.0509 uA
     - 0.0509 and 0.0509 uA

.. list-table:: Supply, tail and pin
   :header-rows: 1

   * - Figure
     - offset
     - ratio
     - passive
   * - booster supply at rest at 0 and 20 uA, ff and 1.2 V
     - 1.04 and 5.83 uA
     - 2.42 and 25.8 uA
     -
   * - booster supply at its peak during the step, ff and 1.2 V
     - 27.9 uA
     - 51.0 uA
     -
   * - IX's level 200 ns and 1 us after the rising edge against its dc
       value at 20 uA, ss
     - -0.00003 and 0.00002 uA
     - -0.00007 and 0.00001 uA
     - 0.00000 and -0.00000 uA
   * - the same, largest over the corners
     - -0.00085 uA (ff)
     - 0.00020 uA (sf)
     - 0.000003 uA
   * - iin at rest at 0 and 20 uA, ss
     - 439 and 295 mV
     - 439 and 295 mV
     - 439 and 295 mV
   * - iin's lowest during the step, ss, 0 and 0.5 pF
     - 146 and 233 mV
     - 273 and 280 mV
     - 44 and 211 mV

Choice
~~~~~~

The offset booster is chosen, and the copier of the sizing record uses it.
The ratio booster is rejected: its copies must be three times wider to hold
the ratio's margin at 4 uA, so it draws 25.8 uA at 20 uA at ff and 1.2 V
against the 7 uA of the supply table, its hand-over on the ramp at ss with
res_wcs is -0.93 uA against the line of 0.5 uA, and its fast node of 154 fF
leaves it no faster than the passive copier at ss (36.3 ns against
35.6 ns). The offset booster meets four of the lines of the boosted input:
it is off at rest in 40 of 40 and 200 of 200 samples, IX's DC error stays
within 0.0002 uA of the passive copier's at every corner and at ff, 1.2 V and
125 C, its hand-over on the 5 ns ramp is -0.42 uA with res_wcs and 0.02 uA
with res_bcs, and it draws 5.83 uA at rest at 20 uA. It misses the speed
lines. IX settles in 24.3 ns at ss with the ideal source against 13 ns, and
the spread table's worst entry is 26.1 ns against 16 ns. With 0.5 pF on iin
it lets go 2.9 uA past IX's final value and takes 43.2 ns, so the hand-over
line with 0.5 pF is missed too. At the faster corners it overshoots IX by
1.2 to 2.9 uA, which the row-5 study will see as a tail in the system. Each
miss stands in signoff/pending with its figure.

The study keeps the hand-over line and misses the settling line, as the
review allows when no arrangement meets both (R34). The offset booster's
hand-over is read while the fast node still climbs, at 42 mV/ns on 44 fF,
about 1.9 uA of recharge current, and its release comes late for that
reason. A booster that reads IX's error without the fast node's recharge is
the next attempt.

Estimates against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

src/fukara/predict.py gives the booster's dead zone from the tables (the
gate-voltage step that raises the copy's current by the dead zone's share at
ss), the release error as that dead zone over the resistor, and IX's rise at
ss as a boosted part, the gate line's swing charged by the drive and the mean
error current, plus the passive tail from the release error at the decay
rate of the passive loop. tests/test_booster.py compares both with the
committed offset booster and fails when an estimate lies more than a factor
of 1.5 from the bench.

.. list-table:: Estimates of the offset booster against the bench at ss
   :header-rows: 1

   * - Figure
     - Estimate
     - Bench
     - State
   * - dead zone, res_bcs
     - 28.9 mV
     - 57.9 mV (tests/cases/booster_dead_zone.sp)
     - listed miss
   * - release error, res_bcs
     - 1.05 uA
     - 2.09 uA
     - listed miss
   * - rise, res_wcs, 0 pF
     - 21.5 ns
     - 24.3 ns
     - within 1.5

The dead zone is a listed miss. The tables' estimate counts only the bias
current against the copy's gm, and leaves out the excess that the node x
needs before it crosses the enable inverter's trip point, which on the bench
doubles the dead zone. For the same reason the steps of 1.2 and 2 times the
record's release error do not reach the offset booster's edge, and the edge
cases exercise it with the ramp and the sine only.

Not run: the booster at the crossings of ss with -40 C and of ff with 125 C
and 1.08 V (the copier cell bench has run the latter, with the listed miss
that follows the table of the IX stack's headroom), the booster on the
extracted copier (it is not drawn), and the booster with the bias cell's
current instead of an ideal source.
