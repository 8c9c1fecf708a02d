Design review
=============

This is the project's own table of the findings of the design review of the
folder plan (R1 to R13) and of the cases of the second review (S1 to S3), with
the run that covers each. Step numbers in the last column refer to the list in
fukara architecture, section Order of work, and name the step in which the
cover will land.

In this release only the copier cell copier4 is built. It comes with its sizing
record, a netlist writer, a layout generator, signoff DRC, LVS and extraction
of copier4, and a pytest test in tests/test_first_order.py. That test compares
the first-order gate capacitance of the copier and the first-order Vdsat sum of
the IX stack at ss (copier Vdsat plus cascode Vdsat plus 50 mV, at most 0.46 V)
with an ngspice operating point of the schematic copier4.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the paper's RC of 1.6 kOhm the comparator transimpedance is only a
       few kOhm, so 5 mV of trip-point mismatch moves a breakpoint by 0.35 to
       3 uA and row 3 fails many times over. Zt also changes sign where gm RC
       equals 1.
     - RC is sized for a Zt of at least 150 kOhm with gm RC of at least 3 at
       the corner of lowest gm, and the second inverter is drawn identical to
       the feedback inverter and beside it. The comparator threshold enters the
       breakpoint budget, CC is a few fF chosen for damping, and node recovery
       enters the settling budget.
     - Not covered yet. Step 4, comparator cell bench of threshold and Zt at
       every corner and over 40 samples, then step 7 for rows 3 and 4.
   * - R2
     - high
     - At ss the copier gm is about three quarters of its 27 C value, and the
       2 % band of the 8 uA output step is only 0.8 % of IX, which takes
       ln 125 time constants. The copier alone then settles in 23 to 27 ns,
       above the 20 ns of row 5.
     - The budget is restated at ss with the correct band, a matched
       keep-alive current is part of the design, and the regulated copier input
       is the planned remedy. Rows 1, 2, 3 and 5 are budgeted together on one
       copier device, and row 5 is the row at risk if no point closes all four.
     - Not covered yet. The copier cell bench of step settling at ss for
       keep-alive currents of 0, 2 and 4 uA, pending as fukara:bench_copier.
       Then step 2 for the regulated input and step 6 for the settling
       estimate against ngspice.
   * - R3
     - high
     - With a 20 uA input at ss, out sits at 0.62 V and leaves only 0.46 V for
       the cascoded PMOS source of IX, while a copier at gm/ID 9 alone needs
       about 0.33 V. The stack leaves saturation, and the loss of IX uses up
       row 2.
     - The sizing keeps copier Vdsat plus cascode Vdsat plus 50 mV within
       0.46 V at ss. This moves the copier to a gm/ID near 12 and raises its
       area, a cost carried by the settling and breakpoint budgets.
     - Partly covered by tests/test_first_order.py, which compares the
       headroom sum of the record at ss with an ngspice operating point of the
       schematic copier4. The sweep of out from 0.54 V to 0.66 V lands with the
       copier cell bench (fukara:bench_copier), and row 2 at ss in step 5.
   * - R4
     - high
     - Scaler units at gm/ID 6 have a Vdsat of 0.44 V at 125 C, so a cascoded
       sink needs about 0.6 V where the comparator nodes and out give it about
       0.54 V. Between 8 and 12 uA of input both active IY sinks compress and
       use up row 2, and the PMOS cascode bias collapses with them.
     - Scaler units run at a gm/ID of about 10 with about 35 um2 each, which
       costs only area because their gates are static. The cascode bias sink
       is sized to work at 0.3 V.
     - Not covered yet. Step 3, scaler4 and bias, then step 5 for the dc
       bench at ss that prints vds minus vdsat of every tap, IY sink and bias
       sink.
   * - R5
     - high
     - The kit varies W by 4 nm and L by 2 nm on every instance regardless of
       area, which brings the mirrors alone to a sigma of 0.130 uA at the third
       breakpoint and leaves nothing for the comparator. A 40-sample sigma also
       scatters by about 11 %, so a design at the limit fails on about a
       quarter of seeds.
     - The total sigma at the third breakpoint is held to 0.110 uA, split into
       0.75 % for the copier pair, 0.4 % for the scaler pair and 0.035 uA for
       the comparator.
     - Not covered yet. Step 7, predicted sigma of each breakpoint against the
       40-sample run, with row 3 also scored with other seeds outside CI.
   * - R6
     - high
     - When a 50 nA sweep point lands inside the steering changeover, the fall
       of IF splits over two intervals and the smaller part trips the rise
       test, so good samples fail row 4. A comparator of the wrong sense gives
       one rise and two falls of IF, which a count of falls by size let pass.
     - A jump is a maximal run of falling intervals with a total fall of at
       least IF / 2, the breakpoint is interpolated inside it, and the
       monotonic test applies only outside jumps. Any rise above IF / 2, or any
       point outside the breakpoint intervals more than IF / 2 from the ideal
       map, fails.
     - Not covered yet. Step 5, unit tests of the reference model on synthetic
       sweeps, then step 7 for the two planted faults under signoff.
   * - R7
     - medium
     - Cutting only the vdd-side gate of a steer cell, or one device of its
       out-side gate, leaves the DC saw-tooth intact. fold_yield then passes
       and the planted fault goes uncaught.
     - The patch cuts the wire from both devices of one out-side gate to out,
       so that IY never reaches out. The fault is listed as two named entries,
       lvs and spec:fold_yield.
     - Not covered yet. Step 7, the fault run, with a check that the patched
       dc sweep shows two falls.
   * - R8
     - medium
     - Comparator copies at half size reduce the copier gate capacitance but
       raise the mismatch of the copier pair to 1.15 %, which takes
       \|mean\| + 3 sigma to 0.57 uA. At full size they save only supply
       current, so the budgets that assumed one size or the other disagreed.
     - Every copier output has the size of the copier input, and rows 1, 3
       and 5 are computed on that one device.
     - Partly covered by tests/test_first_order.py, which uses the
       equal-sized copier outputs held in the sizing record and compares the
       first-order copier gate capacitance with an ngspice operating point.
       The joint table and its comparison with the copier cell bench land in
       step 2.
   * - R9
     - medium
     - The chars command as planned wrote NMOS tables at 27 C only. The
       copier, the cascodes and the comparator need PMOS tables, and ss is
       judged at 125 C, where gm/ID is about 20 % lower.
     - chars writes tables for both devices by default, each at the
       temperature and supply of the locked corner of its process. size
       refuses to start when a table is missing and names that table.
     - Not covered yet. Step 2, a test in which size receives only the NMOS
       table and must stop with a message naming sg13_lv_pmos.
   * - R10
     - medium
     - Halving the copier devices speeds up settling at ss without changing
       any nominal figure, so the optimiser keeps the change while row 3 grows
       to 0.60 uA. Row 1 is worst at ff, a corner outside the objective.
     - Optuna is constrained by the predicted sigma of every breakpoint and by
       the supply current at ff and 1.2 V. The best trial is then run over 40
       mismatch samples, and a record that misses row 3 or 4 is refused with
       the row named.
     - Not covered yet. Step 8, a short refinement over a range that includes
       small copier areas, and a case whose best trial breaks row 3 and must
       be refused.
   * - R11
     - medium
     - On a step from 20 to 0 uA without keep-alive current only the diode
       discharges the copier gate, and IX decays as n UT C / t. It is still
       1.7 uA after 8 ns and reaches the band after about 60 ns.
     - The keep-alive current is a budgeted part of the design, with
       (N + 1) Ika in the supply table. The falling stretch may stay out of
       reach for a 1 pF gate, and the analysis is recorded in either case.
     - Not covered yet. Step 6, step bench at tt and ss printing
       settle_fall_ns and IX at 8 ns for several keep-alive currents, compared
       with n UT C / t.
   * - R12
     - medium
     - Rows 3 and 4 are judged at the typical corner and row 2 leaves out the
       breakpoint intervals. A comparator whose Zt collapses at ff therefore
       moves every breakpoint without failing any row.
     - The project adds stretch rows for the breakpoint errors of the dc bench
       at every corner.
     - Not covered yet. Step 5, with the dc bench, after which these rows run
       in every signoff run.
   * - R13
     - low
     - Five corners, the supply row at 1.2 V, 40 mismatch samples, the corner
       stretch rows and the planted faults add up to about 180 simulations,
       three times the count first planned.
     - The plan counts 180 simulations and requires an average below about
       35 s for each on 2 cores. Every signoff run reports its time.
     - Not covered yet. Step 7, when the full signoff run of folder4 with
       mismatch samples and planted faults first takes place and reports its
       time.

Cases of the second review
--------------------------

The three cases concern parts that are not built yet (scaler4 and bias, the
comparator and the regulated copier input). Nothing of these cases has been
simulated yet. Each stays open through the pending row named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The scaler cascode gates are driven by bias, and bias is fed through the
       cascoded scaler outputs, so after a ramp from 0 V the cascodes stay off
       and only picoampere leakage at -40 C can start the loop. The benches
       begin from a solved operating point at full supply and pass, although
       the folder can stay off after power-up.
     - The NMOS cascode bias is fed from a scaler sink without a cascode, so
       the loop starts as soon as IREF lifts the gate line. A vdd ramp bench
       from 0 V is added, including ss at -40 C.
     - Not built yet. Kept open by folder4:spec:startup, a vdd ramp bench
       from 0 V that includes ss at -40 C.
   * - S2
     - high
     - At zero input taps 2 and 3 sink 8 and 12 uA, more than the 7 uA or so
       that RC supplies at 1.08 V, so their ten units leave saturation. On the
       step to 20 uA they return about 150 fC to the 8.4 pF gate line shared
       with the IY sinks, which recovers with a time constant near 52 ns
       against the 20 ns of row 5.
     - Each comparator node is clamped so that its tap stays saturated over
       the whole input range. The recovery of the scaler gate line is part of
       the row-5 settling budget and of the cell bench of scaler4.
     - Not built yet. Kept open by folder4:spec:scaler_gate_recovery.
   * - S3
     - medium
     - The regulated input loop includes the high-impedance iin node, which
       the benches drive from an ideal sink with only about 100 fF of cell
       capacitance, while a real source adds some 500 fF and can cut a
       60 degree margin to about 28 degrees with ringing after each step.
       Medium because the loop stays stable and the regulated input is
       expected but not yet chosen.
     - The pin table states a source capacitance range for iin. The
       phase-margin and step benches run at both ends of that range, with
       phase margin taken at 0 and 20 uA input.
     - Not built yet. Kept open by fukara:regulated_input_source_cap. The
       range of 0 to 0.5 pF is stated in the pin table of doc/folder.rst.
