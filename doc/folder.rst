Folder
======

folder4 maps an input current onto a saw-tooth with N = 4 folds of IF = 4 uA.
Its cells and its specification follow fukara architecture, sections The folder
and Specification. This page holds the project's own additions to that
description: the state of each cell, and the rules that the cells not yet drawn
must keep.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Cell
     - State
     - Description
   * - copier4
     - drawn, with its cell bench
     - cascoded PMOS mirror with one input and N equal outputs, see
       doc/copier.rst
   * - scaler4
     - not drawn
     - cascoded NMOS mirror from IREF in units of IF / 2
   * - bias
     - not drawn
     - wide-swing cascode gate voltages for both mirrors
   * - comparator
     - not drawn
     - low-input-impedance current comparator with RC and CC in its feedback
   * - steer
     - not drawn
     - two transmission gates that send one IY sink to out or to a dump node
       held near the voltage of out
   * - folder4
     - not drawn
     - the cells above, wired, with guard rings and pins

Guard rings
-----------

Every transistor of a cell lies inside a closed guard ring of the tap type of
its well, ntap in the NWell around PMOS devices and ptap outside it around NMOS
devices. The ring is continuous on Activ, Cont and Metal1 and is tied to the
cell's supply pin, vdd for ntap and vss for ptap.

The guard-ring rule (src/fukara/rings.py, run as ``fukara rings GDS...`` or
``make rings``) checks this on the GDS that fukara build writes for every
drawn cell, and .ci/run runs it after the build. It reads only the drawn
shapes. A ring is closed when its merged tap polygon has a hole that contains
the gates. The contacts are followed around the ring, and no two neighbouring
contacts may lie more than 1 um apart. The ring's net is traced through Cont,
Metal1, Via1 and Metal2 to the pin labels of the cell. The rule prints one line
for each cell and fails, naming the cell and the break with its layer and its
position in um, on an open ring, a missing ring, a ring of the wrong tap type,
a side without contacts, a ring not tied to its supply, or a missing or
unreadable GDS.

On copier4, ``make rings`` at commit 3a2d448 prints a closed ntap ring around
66 PMOS gates, tied to vdd, with contacts at most 0.64 um apart (at the ring's
right-hand corners).
signoff/folder4.toml plants the fault guard_ring_cut, a 2 um gap in the left
side of copier4's ring (tests/faults/guard_ring_cut.patch applied to a copy of
the layout generator), which the rule must report as open on Activ.

Rules for the cells not yet drawn
---------------------------------

These rules come from the cases of the second review of the plan (S1 to S3 in
doc/design_review.rst). None of them has been simulated yet, and each has a row
in signoff/pending.

Start-up of scaler4 and bias.
   The NMOS cascode bias must be fed from a scaler sink without a cascode. Such
   a sink conducts as soon as IREF lifts the gate line, so the loop between
   scaler4 and bias cannot rest with every cascode off. A bench ramps vdd from
   0 V with IREF and an 18 uA input applied, at every corner and at -40 C
   and 125 C. The row startup requires the mean output over the last 0.5 us
   to lie within 0.2 uA of the ideal 6 uA, with b1 to b3 all high.

Comparator taps.
   Each comparator node must be clamped so that its scaler tap stays saturated
   over the whole input range. A tap that leaves saturation returns its channel
   charge to the gate line that it shares with the IY sinks when it recovers.
   The recovery of that line is part of the settling budget of row 5, and the
   row scaler_gate_recovery limits it to 20 ns on the cell bench of scaler4.

Regulated copier input.
   The iin node is part of the loop of a regulated copier input, and the
   source that drives iin adds its capacitance to that node. A regulated input
   must hold at least 60 degrees of phase margin at every corner with a
   source capacitance anywhere in the range of the pin table, taken at input
   currents of 0 and 20 uA. Its step bench runs at both ends of the range.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Kind
     - Meaning
   * - vdd
     - supply
     - 1.2 V nominal, 1.08 V to 1.32 V
   * - vss
     - ground
     - substrate and every guard ring of P type
   * - iin
     - analog input
     - input current drawn out of the pin by the source, 0 to (N + 1) IF.
       The source and its wiring may add 0 to 0.5 pF to the pin.
   * - iref
     - analog input
     - reference current pushed into the pin, N IF
   * - out
     - analog output
     - output current driven out of the pin into the load
   * - b1 to b3
     - digital output
     - high when the input lies above k IF, the coarse code of the ADC
