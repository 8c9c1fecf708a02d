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

An ngspice sweep of sg13_lv_pmos at tt (tests/cases/pmos_gm_id.sp, run by
tests/test_first_order.py at commit f215c43) gives the drain current per
square at the two targets.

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

Vdsat is estimated as 2 / (gm/ID). The architecture's budget takes gm/ID at ss
and 125 C as 0.8 of its value at tt for the same current, so the copier's
gm/ID falls to 9.6 and the cascode's to 12.

.. list-table:: First-order figures
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Equation
     - Value
   * - gate capacitance of the copier node
     - (N + 1) x 25 um2 x 7.5 fF/um2
     - 937.5 fF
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
from its run at commit f215c43. The gate capacitance is the sum of Cgg of the
20 mirror units.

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
     - 937.5 fF
     - 888 fF
     - +5.6 %
   * - copier Vdsat
     - ss
     - 208.3 mV
     - 203.5 mV
     - +2.4 %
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
current are measured by the copier cell bench, which is not built yet and is
listed in signoff/pending.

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
