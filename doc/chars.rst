Device tables
=============

``fukara chars`` characterises the kit's sg13_lv_nmos and sg13_lv_pmos in
ngspice and writes one table per device and corner into tables/. The sizing
reads these tables and needs no simulator. The tables are committed, and
``make tables`` writes them again.

Sweeps
------

Each device and corner is one batch ngspice deck. The deck holds one device
for each gate length, all with W = 5 um in one finger and the bulk at the
source, sharing one gate source and one drain source. A nested dc analysis
sweeps VGS as the inner sweep and VDS as the outer one, and the kit's PSP
operating-point variables of every device are written at every point. A PMOS
is swept with negative voltages and its figures are stored as magnitudes.

.. list-table:: Grid of every table
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Values
   * - L
     - 0.13, 0.25, 0.5, 0.75, 1, 1.5 and 2 um
   * - VDS
     - 0.1 V to 0.8 V in steps of 0.1 V
   * - VGS
     - 0 V to the corner's supply in steps of 10 mV

Each corner runs at the temperature and supply of the locked corner of the
specification that uses the same model section.

.. list-table:: Corners of the tables
   :header-rows: 1

   * - Section
     - Temperature
     - Supply
   * - mos_tt
     - 27 C
     - 1.2 V
   * - mos_ss
     - 125 C
     - 1.08 V
   * - mos_ff
     - -40 C
     - 1.32 V

The sections mos_sf and mos_fs can be asked for as well and run at 27 C and
1.2 V. A device that is not one of the two, a section that the kit's
cornerMOSlv.lib lacks and a section that no locked corner runs (such as
mos_tt_mismatch) are refused before any run starts. The decks run in
parallel, at most as many at once as the machine has cores, each with one
ngspice thread in a folder of its own under build/chars. Tables are written
only when every run has finished and been read, so a failed run leaves the
previous tables as they were.

Format
------

A table is plain text. Its first line names the command that wrote it, the
device, the model section, the temperature, the supply and the width. The
second line names the columns, and every further line is one point with four
significant digits.

.. list-table:: Columns of a table
   :header-rows: 1
   :widths: 25 15 60

   * - Column
     - Unit
     - Meaning
   * - l_um
     - um
     - drawn gate length
   * - vds_v, vgs_v
     - V
     - drain and gate voltage against the source
   * - id_per_w_ua_um
     - uA/um
     - drain current over W
   * - gm_id_per_v
     - 1/V
     - gm over the drain current
   * - gds_id_per_v
     - 1/V
     - output conductance over the drain current
   * - cgg_per_w_ff_um
     - fF/um
     - the whole small-signal gate capacitance Cgg over W, the model's
       intrinsic cgg plus both overlaps cgsol and cgdol
   * - vdsat_mv
     - mV
     - the model's saturation voltage (vdss)

The six tables of both devices at mos_tt, mos_ss and mos_ff hold 40656
points and about 1.8 MB.

The PSP operating-point variable cgg holds only the intrinsic gate
capacitance. The gate overlaps to source and drain, cgsol and cgdol, add
about 1 fF per um of width at every length, so the tables add them. For the
copier's gate line at 22 uA and ss (doc/copier.rst) they raise the figure
from 1132 fF to 1243 fF. The sum matches the imaginary part of the gate source's
ac current, which tests/test_gate_cap.py compares with one point of the
sg13_lv_pmos table at ss and one of the sg13_lv_nmos table at tt, within 2 %.
The comparison fails for a table value 10 % low, as the tables were before
the overlaps were added.

Lookups
-------

src/fukara/chars.py reads a table and refuses a line that is not a point of
the grid, naming the file and the line. A lookup is made either at a gate
voltage or at a current density. Between grid points it is bilinear in VDS and
VGS, with ID/W interpolated on a logarithmic scale. A lookup at a current
density finds the gate voltage by bisection. Between two tabulated lengths the
lookup is made at both at the same current per square (ID L / W) and blended
linearly in L, with gds/ID taken times L and Cgg/W over L, since these vary
little with L. A lookup outside the table's range of L, VDS, VGS or ID/W is
refused with a message that names the quantity and the table.

The tables hold each device with its bulk at its source, so a lookup for a
cascode, whose source sits above its bulk, leaves out its body effect. At ss
and 22 uA the copier's cascode needs about 45 mV more VSG on the schematic
than the table gives, in the operating point of tests/cases/copier4_op.sp.

Speed
-----

One deck per device and corner keeps the cost of starting ngspice and loading
the PSP model out of every point. A study script, studies/chars_per_sweep.py,
runs the 968 points of one length (1 um) and one corner (tt) of sg13_lv_pmos
with one ngspice process per VGS sweep. On the 8-core machine of this release,
timed over five runs each after a warm-up, ``fukara chars`` for both devices
at three corners took a median of 0.777 s of wall time for 40656 points, and
the study script 0.887 s for 968 points, which is 48 times more time per
point. With both pinned to one core, 1.864 s and 0.913 s, the ratio is 20.6.
