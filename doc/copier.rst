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

The sizes are written in the sizing record designs/folder4/sized.json. They
come from the first-order calculation below. The equation sizing from gm/ID
tables replaces it in a later step.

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
     - 6.25 um / 1 um
     - 2
     - 4
     - 25 um / 1 um
     - gm/ID of 12 at 22 uA for headroom, and 25 um2 of gate for the
       breakpoint budget
   * - copier_cascode
     - 25 um / 0.5 um
     - 4
     - 1
     - 25 um / 0.5 um
     - gm/ID of 15 at 22 uA for a low Vdsat. Its mismatch is divided by the
       cascode gain, so L is kept short.

All copier outputs have the size of the input device, as the budget of the
breakpoint error requires. The keep-alive current Ika is 2 uA, and the copier
input is not regulated in this record.

First-order calculation
-----------------------

The largest copier current is the full-scale input of (N + 1) IF = 20 uA plus
Ika, which is 22 uA. The headroom of the IX stack at ss sets the copier's
gm/ID, and the area budget sets its gate area.

An ngspice sweep of sg13_lv_pmos at tt (tests/cases/pmos_gm_id.sp) gives the
drain current per square at the two targets. ``make first-order`` runs it and
prints every figure of this section and the next, and the figures shown are
from its run at commit 3a2d448.

.. list-table:: Current per square of sg13_lv_pmos at tt, 27 C
   :header-rows: 1

   * - L
     - gm/ID 12
     - gm/ID 15
   * - 1 um
     - 0.852 uA
     - 0.473 uA
   * - 0.5 um
     - 0.817 uA
     - 0.453 uA

The copier therefore needs 22 / 0.852 = 25.8 squares, and the cascode needs
22 / 0.453 = 48.6 squares. With the budget's 25 um2 of gate, the copier device
is 25 um by 1 um (25 squares). The cascode is 25 um by 0.5 um (50 squares).

The gate capacitance per gate area, 7.0 fF/um2, is Cgg over W L of one
sg13_lv_pmos of 25 um by 1 um, diode-connected at 22 uA at tt, which is
6.99 fF/um2 (tests/cases/pmos_cgg.sp). Vdsat is estimated as 2 / (gm/ID). The architecture's budget takes gm/ID at ss
and 125 C as 0.8 of its value at tt for the same current, so the copier's
gm/ID falls to 9.6 and the cascode's to 12.

.. list-table:: First-order figures
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Equation
     - Value
   * - gate capacitance of the copier node
     - (N + 1) x 25 um2 x 7.0 fF/um2
     - 875 fF
   * - copier Vdsat at ss
     - 2 / (0.8 x 12)
     - 208.3 mV
   * - cascode Vdsat at ss
     - 2 / (0.8 x 15)
     - 166.7 mV
   * - IX stack at ss
     - copier Vdsat + cascode Vdsat + 50 mV
     - 425 mV

The IX stack must fit in 0.46 V at ss, because out reaches vdd / 2 + 8 uA x
10 kOhm = 0.62 V at 1.08 V. The first-order stack of 425 mV leaves 35 mV.

Comparison with ngspice
-----------------------

tests/test_first_order.py runs the operating point of the committed netlist
cells/copier4.spice (tests/cases/copier4_op.sp) with 22 uA drawn from iin, ix
held at 0.62 V, the comparator outputs at vdd / 2 and vcp at vdd - 0.72 V from
an ideal source. It fails when a first-order figure is more than 25 % away from
ngspice, so a factor of 2 in either direction is caught. The figures below are
from the same run of ``make first-order``. The gate capacitance is the sum of
Cgg of the 20 mirror units.

.. list-table:: First order against the operating point of the schematic
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Corner
     - First order
     - ngspice
     - Difference
   * - gate capacitance of the copier node
     - tt
     - 875 fF
     - 888 fF
     - -1.5 %
   * - copier Vdsat
     - ss
     - 208.3 mV
     - 203.5 mV
     - +2.3 %
   * - cascode Vdsat
     - ss
     - 166.7 mV
     - 180.7 mV
     - -7.8 %
   * - IX stack
     - ss
     - 425 mV
     - 434 mV
     - -2.1 %

At ss both devices of the IX stack are saturated at out = 0.62 V, with 30 mV
above Vdsat on the copier and 45 mV on the cascode. These margins depend on vcp,
which comes from an ideal source here. The bias cell sets vcp in a later step.

The node capacitance of nearly 0.9 pF confirms the budget's estimate of about
1 pF. The settling of the passive mirror and the choice of the keep-alive
current are measured by the copier cell bench below.

Layout
------

The layout is drawn by fukara build with the kit's pmos PCell and has these
parts.

- Two rows of mirror units, each unit of two fingers sharing its sources with
  its neighbours at one gate pitch. The first row runs in, cp1, cp2, cp3, ix
  and back, the second ix, cp3, cp2, cp1, in and back, so every device has its
  centroid at the array's centre.
- One dummy at each end of every row, with gate, source and drain at vdd.
- The mirror gates joined in poly between the two rows and contacted to one
  Metal1 rail, which runs to iin.
- A row of five cascodes, each of four fingers, with a dummy at each end.
- Metal2 tracks over each row and Metal1 wires in a channel at the left.
- A closed ntap guard ring tied to vdd around everything, inside one NWell.

Pins are labelled on Metal2 (iin, icp1 to icp3 and ix), on Metal1 (vcp) and on
the ring's Metal1 (vdd). The signoff run at commit f215c43 passed drc, lvs and
pex on copier4 and gave copier4.area_um2 = 801 um2, against the 10000 um2 of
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

The tables below are from the signoff run of commit 3687e53, on the extracted
copier4 with the 25 um2 copier devices of the sizing record. The three
comparator copies agree with each other within 1 fA at every point, so they
share one line.

.. list-table:: Mirror error in uA, signoff run at commit 3687e53
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - IX at 4 uA
     - 0.0025
     - 0.0055
     - 0.0046
     - 0.0059
     - 0.0016
     - +-0.2
   * - IX at 8 uA
     - 0.0031
     - 0.0039
     - 0.0070
     - 0.0058
     - 0.0020
     - +-0.2
   * - IX at 12 uA
     - 0.0036
     - 0.0013
     - 0.0092
     - 0.0056
     - 0.0023
     - +-0.2
   * - IX at 20 uA
     - 0.0036
     - -0.0049
     - 0.0132
     - 0.0063
     - 0.0010
     - +-0.2
   * - copies 1 to 3 at 4 uA
     - 0.0032
     - 0.0067
     - 0.0054
     - 0.0067
     - 0.0024
     - +-0.1
   * - copies 1 to 3 at 8 uA
     - 0.0048
     - 0.0063
     - 0.0087
     - 0.0074
     - 0.0038
     - +-0.1
   * - copies 1 to 3 at 12 uA
     - 0.0066
     - 0.0055
     - 0.0121
     - 0.0085
     - 0.0054
     - +-0.1
   * - copies 1 to 3 at 20 uA
     - 0.0105
     - 0.0066
     - 0.0189
     - 0.0125
     - 0.0090
     - +-0.1

.. list-table:: Headroom of the IX stack at 20 uA, signoff run at commit 3687e53
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - IX error, out at 0.54 V (uA)
     - 0.01458
     - 0.006584
     - 0.02566
     - 0.01618
     - 0.0139
     - +-0.2
   * - IX error, out at 0.58 V (uA)
     - 0.01204
     - 0.002136
     - 0.02369
     - 0.01394
     - 0.0109
     - +-0.2
   * - IX error, out at 0.62 V (uA)
     - 0.009085
     - -0.003938
     - 0.02147
     - 0.01131
     - 0.007427
     - +-0.2
   * - IX error, out at 0.66 V (uA)
     - 0.005719
     - -0.01256
     - 0.01904
     - 0.00828
     - 0.003502
     - +-0.2
   * - cascode vds - vdsat, out at 0.54 V (mV)
     - 284.4
     - 124.6
     - 407.9
     - 263.4
     - 304.5
     - at least 0
   * - cascode vds - vdsat, out at 0.58 V (mV)
     - 244.6
     - 84.93
     - 368.1
     - 223.7
     - 264.7
     - at least 0
   * - cascode vds - vdsat, out at 0.62 V (mV)
     - 204.8
     - 45.4
     - 328.3
     - 183.9
     - 225
     - at least 0
   * - cascode vds - vdsat, out at 0.66 V (mV)
     - 165.1
     - 6.084
     - 288.5
     - 144.2
     - 185.2
     - at least 0
   * - copier vds - vdsat, out at 0.54 V (mV)
     - 66.87
     - 31.88
     - 115.4
     - 88.53
     - 46.18
     - at least 0
   * - copier vds - vdsat, out at 0.58 V (mV)
     - 66.44
     - 31.2
     - 115
     - 88.08
     - 45.77
     - at least 0
   * - copier vds - vdsat, out at 0.62 V (mV)
     - 65.95
     - 30.32
     - 114.6
     - 87.56
     - 45.32
     - at least 0
   * - copier vds - vdsat, out at 0.66 V (mV)
     - 65.41
     - 29
     - 114.2
     - 86.97
     - 44.81
     - at least 0

.. list-table:: Step settling of IX into 0.16 uA, signoff run at commit 3687e53
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
     - Bound
   * - rise settling, Ika 0 uA (ns)
     - 31.2
     - 35.3
     - 26.9
     - 31.1
     - 31.5
     - at most 14
   * - rise settling, Ika 2 uA (ns)
     - 20.6
     - 24.6
     - 18.3
     - 20.8
     - 20.7
     - at most 14
   * - rise settling, Ika 4 uA (ns)
     - 19.2
     - 22.9
     - 17.0
     - 19.2
     - 19.4
     - at most 14
   * - fall settling, Ika 0 uA (ns)
     - 90.9
     - 105.8
     - 83.3
     - 94.9
     - 86.3
     - at most 8
   * - fall settling, Ika 2 uA (ns)
     - 43.2
     - 56.1
     - 38.5
     - 46.7
     - 41.6
     - at most 8
   * - fall settling, Ika 4 uA (ns)
     - 32.5
     - 40.1
     - 28.9
     - 33.9
     - 32.2
     - at most 8
   * - IX 8 ns after the falling edge, Ika 0 uA (uA)
     - 5.4
     - 6.3
     - 4.7
     - 5.4
     - 5.3
     - at most 0.16
   * - IX 8 ns after the falling edge, Ika 2 uA (uA)
     - 4.7
     - 5.7
     - 4.1
     - 4.8
     - 4.7
     - at most 0.16
   * - IX 8 ns after the falling edge, Ika 4 uA (uA)
     - 4.2
     - 5.1
     - 3.6
     - 4.2
     - 4.2
     - at most 0.16

The mismatch row ran 40 samples at tt and 1.08 V with the kit's mismatch
library. Copy 3 against the input at 12 uA of signal and 2 uA of Ika, 14 uA in
the copier, has a sigma of 0.137 uA (0.975 %) against the copier line of
0.095 uA.

Keep-alive current
------------------

The keep-alive current shortens both steps, because the gate line never
starts from cut-off. At ss, 2 uA of Ika saves 10.7 ns of the rising step and
50 ns of the falling step against no keep-alive, and 4 uA saves a further
1.7 ns and 16 ns at the cost of another (N + 1) x 2 uA = 10 uA of supply
current. Neither brings the falling step near 8 ns, because the gate line
recharges only through the input device's own falling current. The sizing
record keeps 2 uA.

Estimates against the bench
---------------------------

src/fukara/predict.py holds three first-order estimates for the passive
copier.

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

The inputs are the first-order gate line of 875 fF from the sizing record,
gm/ID of the input device of 9.62 at 22 uA at ss (tests/cases/copier4_op.sp)
and 14.06 at 14 uA at tt and 1.08 V (tests/cases/copier4_mismatch.sp), both
ngspice operating points of the schematic,
and a slope factor n of 1.25 (gm/ID at 10 nA gives 1.23 at tt and 1.26 at ss,
tests/cases/pmos_slope.sp). The off current of the copier at ss is 5.1 nA, the
first point of the step without keep-alive. ``make first-order`` prints the
estimates, and those below are from its run at commit 3a2d448.

.. list-table:: Estimates against the bench at ss, bench figures from the signoff run of commit 3687e53
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Estimate
     - Bench
     - Ratio
     - State
   * - rise settling, Ika 2 uA
     - 25.3 ns
     - 24.6 ns
     - 1.03
     - within 1.5
   * - rise settling, Ika 4 uA
     - 22.8 ns
     - 22.9 ns
     - 0.99
     - within 1.5
   * - rise settling from cut-off, no Ika
     - 38.2 ns
     - 35.3 ns
     - 1.08
     - within 1.5
   * - fall settling, Ika 2 uA
     - 66.0 ns
     - 56.1 ns
     - 1.18
     - within 1.5
   * - fall settling, Ika 4 uA
     - 46.0 ns
     - 40.1 ns
     - 1.15
     - within 1.5
   * - IX 8 ns after the falling edge, no Ika, n UT C / t
     - 4.69 uA
     - 6.28 uA
     - 0.75
     - within 1.5
   * - fall settling, no Ika
     - 254.6 ns
     - 105.8 ns
     - 2.41
     - listed miss
   * - sigma of copy 3 at 14 uA, tt and 1.08 V, 40 samples
     - 0.888 %
     - 0.975 %
     - 0.91
     - within 1.5

The settling estimates run up to 18 % long because they take the gate line at
its first-order 875 fF, while the gate capacitance of the 20 copier units at
ss falls from 846 fF at 22 uA to 481 fF at 2 uA. The falling step spends most
of its time at low current, so it is hit hardest. The tail at 8 ns is 25 %
short because IX is still near 6 uA there, in moderate inversion, where gm/ID
lies below the 1 / (n UT) of the tail formula. The sigma of 40 extracted
samples scatters by about 11 % around its true value, and 40 samples of the
schematic in tests/test_copier_bench.py give 0.887 % against the estimate's
0.888 %.

tests/test_copier_bench.py repeats every comparison of this table against the
schematic at ss on each run of the tests, and fails when an estimate lies more
than a factor of 1.5 from the bench. The listed miss stays in as an expected
failure. With no keep-alive IX is still falling at the end of the 200 ns
level, about 0.2 uA above zero, so the bench settles against that moving final
value, while the estimate settles against zero.

The same tests compare the post script's settling figures with ngspice's own
meas on the same step (tests/cases/copier4_step_meas.sp, within 0.05 ns), and
its saturation margins with the device probes of the schematic's operating
point (within 1 mV).

Rows 2, 3 and 5 at ss
---------------------

The passive copier of this record meets its share of row 2 but cannot meet
rows 3 and 5 together at ss.

- Row 2. With 20 uA of signal at ss, IX is 0.004 uA from the input at
  out = 0.62 V, and no corner or out voltage moves it by more than 0.026 uA.
  The cascode keeps 45 mV and the copier device 30 mV above vdsat at ss with
  out at 0.62 V, and the cascode still keeps 6 mV at 0.66 V. These margins
  rest on vcp from an ideal source at vdd - 0.72 V, and the bias cell must
  deliver them.
- Row 3. Copy 3 has a sigma of 0.137 uA over 40 samples against the copier
  line of 0.095 uA, 0.042 uA short. The estimate, 0.124 uA, needs the gate
  area to grow by (0.124 / 0.095)^2 = 1.7, to about 42 um2 a device, in line
  with the 41 um2 of the breakpoint budget.
- Row 5. IX settles in 24.6 ns at ss with 2 uA of Ika against its share of
  14 ns, 10.6 ns short (8.9 ns with 4 uA). At 41 um2 a device the gate line
  grows to about 1.44 pF and gm/ID at 22 uA rises to about 11.5 (the EKV
  interpolation with the inversion coefficient scaled by 25 / 41). The
  estimate then gives 35.5 ns, about 34.5 ns after the ratio of the table
  above, which is about 20 ns short. The regulated input must
  therefore make IX about 2.5 times faster at ss than the passive copier of
  41 um2 devices.
- The falling stretch. IX settles in 56.1 ns at ss with 2 uA of Ika against
  8 ns.

What the bench leaves out: the bias cell (vcp is ideal), the comparator nodes'
clamps (held at vdd / 2), the 10 kOhm load (out is held by a source), the
keep-alive sinks (ideal) and any source capacitance on iin.
