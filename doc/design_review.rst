Design review
=============

This is the project's own table of the findings of the design review of the
folder plan (R1 to R13), of the cases of the second review (S1 to S3) and of
the later reviews of the changed plan (R14 to R34), with the run that covers
each. The folder's design, budgets and specification that the findings refer
to are in doc/folder.rst. Where a cover is still to come, the last column
names the step in which it will land by its short title, set in italics, as
doc/folder.rst lists it in the section Order of work.

In this release only the copier cell copier4 is drawn. It comes with the
device tables of fukara chars (doc/chars.rst), its sizing record from fukara
size folder, a netlist writer, a layout generator, signoff DRC, LVS and
extraction of copier4, and the copier cell bench, which signoff runs on the
extracted copier4 at every corner and over 40 mismatch samples (doc/copier.rst,
section Cell bench). The comparator exists as a sizing and a netlist, studied
on the schematic (doc/comparator.rst). The copier's figures named below come
from the signoff run of commit 282302e, and the comparator's from its study.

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
     - On the schematic. The comparator study (doc/comparator.rst) sweeps
       the net current 2 uA either side of each tap in 1 nA steps at every
       corner, at ss and -40 C and at ff and 1.2 V, with Zt between
       139.4 kOhm and 153.7 kOhm and gm RC of 4.22 at ss, and gives a
       threshold sigma of 0.0241 uA over 40 samples at tt and 1.08 V against
       the predicted 0.0279 uA (make study-comparator at commit cb89272).
       tests/test_comparator.py compares Zt and the threshold sigma with the
       comparator on its own on every run. Rows 3 and 4 of the folder wait
       for step *mismatch rows and faults*.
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
     - Partly covered. The copier cell bench settles IX into 0.16 uA on the
       extracted copier4 at every corner for keep-alive currents of 0, 2 and
       4 uA, and at ss takes 50.2, 38.5 and 36.3 ns with the copier sized for
       row 3, which confirms the finding (rows copier_settle_rise_ka0 to _ka4, pending). The settling
       estimate of predict.py is compared with it in tests/test_copier_bench.py.
       The copier study (doc/copier.rst, section Regulated input, make
       study-copier at commit 5e75312) settles IX in 17.5 ns at ss with the
       chosen diode sense stage and no source capacitance, recorded as the
       first attempt at row 5 on the schematic, which does not meet IX's
       share. That stage is ruled out by its offset (R27), and the booster
       study (doc/copier.rst, section Booster, make study-booster at commit
       792c7b1) settles IX in 24.3 ns at ss with the offset booster against
       13 ns (fukara:booster_settling, pending). Under R25 neither is one of
       the row's three attempts, which need an extracted path. Row 5 itself
       lands in step *step and sine benches*.
   * - R3
     - high
     - With a 20 uA input at ss, out sits at 0.62 V and leaves only 0.46 V for
       the cascoded PMOS source of IX, while a copier at gm/ID 9 alone needs
       about 0.33 V. The stack leaves saturation, and the loss of IX uses up
       row 2.
     - The sizing keeps copier Vdsat plus cascode Vdsat plus 50 mV within
       0.46 V at ss. This moves the copier to a gm/ID near 12 and raises its
       area, a cost carried by the settling and breakpoint budgets.
     - Partly covered. fukara size folder holds the stack within 0.46 V at ss
       from the tables (449.9 mV predicted, 450.5 mV in the schematic's
       operating point, doc/copier.rst). The copier cell bench forces out to
       0.54, 0.58, 0.62 and 0.66 V at 20 uA on the extracted copier4 at every
       corner. At ss and 0.62 V IX is 0.016 uA from the input, with 43 mV of
       vds - vdsat on the cascode and 17 mV on the copier device (rows
       copier_ix_error_out540 to copier_device_margin_out660, all met). vcp
       comes from an ideal source, so row 2 at ss with the bias cell lands in
       step *folder4 assembled with dc and startup benches*.
   * - R4
     - high
     - Scaler units at gm/ID 6 have a Vdsat of 0.44 V at 125 C, so a cascoded
       sink needs about 0.6 V where the comparator nodes and out give it about
       0.54 V. Between 8 and 12 uA of input both active IY sinks compress and
       use up row 2, and the PMOS cascode bias collapses with them.
     - Scaler units run at a gm/ID of about 10 with about 35 um2 each, which
       costs only area because their gates are static. The cascode bias sink
       is sized to work at 0.3 V.
     - Not covered yet. Step *scaler4 and bias*, then step *folder4
       assembled with dc and startup benches* for the dc bench at ss that
       prints vds minus vdsat of every tap, IY sink and bias sink.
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
     - Partly covered for the copier line. fukara size folder sizes the
       copier for a predicted sigma of copy 3 of 0.094 uA at 12 uA plus 2 uA
       of Ika, with the W and L terms, against the 0.095 uA line. The copier
       cell bench gives 0.105 uA over 40 extracted samples (row
       copier_copy3_sigma, pending), and four further draws of 200 samples
       give 0.095 uA together. tests/test_copier_bench.py compares the
       prediction with 40 schematic samples. The predicted sigma of each
       breakpoint against row 3 lands in step *mismatch rows and faults*,
       with other seeds scored outside CI.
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
     - Not covered yet. Step *folder4 assembled with dc and startup
       benches*, with unit tests of the reference model on synthetic sweeps,
       then step *mismatch rows and faults* for the two planted faults under
       signoff.
   * - R7
     - medium
     - Cutting only the vdd-side gate of a steer cell, or one device of its
       out-side gate, leaves the DC saw-tooth intact. fold_yield then passes
       and the planted fault goes uncaught.
     - The patch cuts the wire from both devices of one out-side gate to out,
       so that IY never reaches out. The fault is listed as two named entries,
       lvs and spec:fold_yield.
     - Not covered yet. Step *mismatch rows and faults*, with a check that
       the patched dc sweep shows two falls.
   * - R8
     - medium
     - Comparator copies at half size reduce the copier gate capacitance but
       raise the mismatch of the copier pair to 1.15 %, which takes
       \|mean\| + 3 sigma to 0.57 uA. At full size they save only supply
       current, so the budgets that assumed one size or the other disagreed.
     - Every copier output has the size of the copier input, and rows 1, 3
       and 5 are computed on that one device.
     - Partly covered. The copier cell bench shows the three comparator
       copies and IX of equal size agreeing within 0.02 uA of the input at
       every corner. fukara size folder sizes that one device for the stack
       at ss and the sigma at 14 uA together, and its predictions of the gate
       line, the stack, the systematic errors and the sigma are compared with
       ngspice in doc/copier.rst. Row 1 joins the sizing with the supply row
       in step *folder4 assembled with dc and startup benches*.
   * - R9
     - medium
     - The chars command as planned wrote NMOS tables at 27 C only. The
       copier, the cascodes and the comparator need PMOS tables, and ss is
       judged at 125 C, where gm/ID is about 20 % lower.
     - chars writes tables for both devices by default, each at the
       temperature and supply of the locked corner of its process. size
       refuses to start when a table is missing and names that table.
     - Covered. fukara chars writes both devices at mos_tt, mos_ss and mos_ff
       by default, at 27 C and 1.2 V, 125 C and 1.08 V, and -40 C and 1.32 V
       (doc/chars.rst). tests/test_size.py gives size only the NMOS tables,
       and size stops with a message naming sg13_lv_pmos and writes nothing.
   * - R10
     - medium
     - Halving the copier devices speeds up settling at ss without changing
       any nominal figure, so the optimiser keeps the change while row 3 grows
       to 0.60 uA. Row 1 is worst at ff, a corner outside the objective.
     - Optuna is constrained by the predicted sigma of every breakpoint and by
       the supply current at ff and 1.2 V. The best trial is then run over 40
       mismatch samples, and a record that misses row 3 or 4 is refused with
       the row named.
     - Not covered yet. Step *Optuna refinement and fukara verify*, with a
       short refinement over a range that includes small copier areas, and a
       case whose best trial breaks row 3 and must be refused.
   * - R11
     - medium
     - On a step from 20 to 0 uA without keep-alive current only the diode
       discharges the copier gate, and IX decays as n UT C / t. It is still
       1.7 uA after 8 ns and reaches the band after about 60 ns.
     - The keep-alive current is a budgeted part of the design, with
       (N + 1) Ika in the supply table. The falling stretch may stay out of
       reach for a 1 pF gate, and the analysis is recorded in either case.
     - Partly covered. The copier cell bench prints the falling settling and
       IX 8 ns after the falling edge at every corner for keep-alive currents
       of 0, 2 and 4 uA. At ss IX is still 8.71 uA after 8 ns with no
       keep-alive, against 6.66 uA from n UT C / t with the gate line of the
       sizing record (make predictions, doc/copier.rst, section Estimates
       against the bench), and settles in 77.3 ns with
       2 uA (rows copier_settle_fall_ka0 to copier_ix_fall8_ka4, pending). The
       folder's step bench lands in step *step and sine benches*.
   * - R12
     - medium
     - Rows 3 and 4 are judged at the typical corner and row 2 leaves out the
       breakpoint intervals. A comparator whose Zt collapses at ff therefore
       moves every breakpoint without failing any row.
     - The project adds stretch rows for the breakpoint errors of the dc bench
       at every corner.
     - Not covered yet. Step *folder4 assembled with dc and startup
       benches*, with the dc bench, after which these rows run in every
       signoff run.
   * - R13
     - low
     - Five corners, the supply row at 1.2 V, 40 mismatch samples, the corner
       stretch rows and the planted faults add up to about 180 simulations,
       three times the count first planned.
     - The plan counts 180 simulations and requires an average below about
       35 s for each on 2 cores. Every signoff run reports its time.
     - Not covered yet. Step *mismatch rows and faults*, when the full
       signoff run of folder4 with mismatch samples and planted faults first
       takes place and reports its time. Each closing note states the time of
       its signoff run.

Cases of the second review
--------------------------

The three cases concern parts that are not built yet (scaler4 and bias, the
comparator and the regulated copier input). Nothing of these cases has been
simulated yet. Each stays open through the pending row named in the last
column, and lands in the step named there.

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
       from 0 V that includes ss at -40 C, in step *scaler4 and bias* and
       step *folder4 assembled with dc and startup benches*.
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
     - Partly. The comparator study holds every tap saturated at DC at every
       corner, with 29 mV least margin at ss and -40 C at zero input, on taps
       that stand in for scaler4 (make study-comparator at commit cb89272).
       The gate line's recovery is kept open by
       folder4:spec:scaler_gate_recovery, in step *scaler4 and bias*.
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
     - Partly covered. The copier study (doc/copier.rst, section Regulated
       input, make study-copier at commit 5e75312) measures the loop gain and
       the steps of both candidates with 0 and 0.5 pF on iin. The chosen
       stage keeps 52.2 degrees at 20 uA with 0.5 pF at ss and its IX
       overshoots by 3.7 uA, against 58.1 degrees with 0 pF, so the finding
       stood. With the offset booster that replaced the stage, IX settles in
       43.2 ns at ss with 0.5 pF, and the booster lets go 2.9 uA past IX's
       final value (doc/copier.rst, section Booster, make study-booster at
       commit 792c7b1; fukara:booster_source_cap, pending). The range of 0 to
       0.5 pF is stated in the pin table of doc/folder.rst.

Findings of the later reviews
-----------------------------

The changed plan was reviewed twice more, each time by one reviewer with only
the requirements and the plan, who ran short ngspice checks of the drawn
copier, of inverters and comparators and of the steering pair. Only R14 and
the part of R15 that concerns the passive copier touch what is built.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - high
     - Over 200 samples of the drawn copier4 at tt and 1.08 V, with 14 uA
       (12 uA plus Ika) in the input, copy 3 has a sigma of 0.122 uA against
       a copier line of 0.090 uA, because the device runs at gm/ID 14.3 there
       and not at the 12 of the full-scale calculation. With the scaler and
       comparator lines the total reaches 0.136 uA, and the mean plus three
       sigma of 0.51 uA fails row 3.
     - The budget is taken at 14 uA with the keep-alive sink pair included.
       The copier devices grow to about 41 um2, the scaler units to about
       50 um2 and Zt to at least 200 kOhm, for 0.106 uA in all. The gate line
       grows to about 1.5 pF, and rows 3 and 5 are traded openly in the
       sizing record.
     - Partly covered. fukara size folder sizes the copier from the tables at
       14 uA and tt, where it runs at gm/ID 11.9, and chooses 22.4 um by
       1.4 um (31.4 um2) for a predicted 0.094 uA. The gate line at ss and
       22 uA is 1243 fF in the sizing record, with the gate overlaps, and
       1260 fF from the ac current into iin of the schematic
       (doc/copier.rst, section Gate line by a second method). The copier cell bench gives 0.105 uA over 40
       extracted samples (row copier_copy3_sigma, pending) and 0.095 uA over
       four further draws of 200 samples. The trade with row 5 is in
       doc/copier.rst, section Rows 3 and 5.
   * - R15
     - high
     - At ss the input device has a gm of 219 uS at 22 uA and the gate line
       0.94 pF. With the input node and the gate line as the only slow nodes
       the slow pole decays no faster than gG / 2 CG, so 12 ns to 0.8 % needs
       a gate driver of about 0.75 mS and 40 uA, an 8 uA stage is slower than
       the passive mirror, and a common-gate input device alone gains
       nothing. With 50 fF on the pin such a driver keeps only about
       23 degrees of margin at 20 uA.
     - The speed comes from a current gain k between a fast, low-impedance
       node and the gate line, with the slow pole near k gm / CG, the fast
       node's pole at least three times higher and a gain error of at most
       0.3 %. The common-gate input device only keeps the source capacitance
       out of the loop. The supply table carries 16 uA for the stage, and
       20 uA with 0 pF is named as the expected worst case of phase margin.
     - Partly covered. The copier study (doc/copier.rst, section Regulated
       input, make study-copier at commit 5e75312) compares a diode sense
       stage and a flipped voltage follower, both with k = 2 and a 3 uA bias
       unit. The diode sense stage is chosen: at ss its loop crosses over at
       41.4 MHz with 58.1 degrees at 20 uA and 0 pF, IX settles in 17.5 ns,
       and it draws 16.5 uA at ff and 1.2 V. None of these meets its line
       and its own mismatch gives 0.67 uA of sigma on the copier's input, so
       it is ruled out (R27) and its pending rows are replaced by the
       booster's.
       predict.py's loop estimate is compared with the loop gain in
       tests/test_copier_study.py.
       The passive copier it must beat settles IX in 38.5 ns at ss with 2 uA
       of Ika on the copier cell bench, with the copier sized for row 3.
   * - R16
     - high
     - Comparator 1 at ss, 1.08 V and 125 C carries 16 uA of excess at 20 uA
       of input. Clamp followers driven by the starved first inverter never
       reach the rails, so the node rises to 0.74 to 0.96 V, above the
       window's top of 0.62 V, and at zero input it falls below the tap
       stack. A PMOS follower with its well at vdd passes only 2 uA.
     - The clamps are driven from nodes that swing from rail to rail, or
       biased from the bias cell, never from the first inverter. A PMOS clamp
       to vss sits in its own NWell tied to its source, and the clamp drive is
       in the supply table.
     - On the schematic. Sense inverters drive the clamps, and the PMOS
       clamp sits in a well tied to the node. The comparator study holds the
       nodes between 432 mV and 724 mV over 0 to 20 uA at every corner, at ss
       and -40 C and at ff and 1.2 V, with every tap and copy cascode
       saturated (least margins 29 mV and 38 mV). Clamps biased from fixed
       voltages lost the window and the threshold. During the full-scale step
       at ss copy 3's cascode still leaves saturation for 2.91 ns
       (fukara:comparator_step_window). The drawn comparator follows in step
       *comparator and steer drawn*.
   * - R17
     - medium
     - With a 10 uA input the ideal output is 2 uA, exactly IF / 2, so a dead
       folder with no output sat on the startup row's pass limit, and an
       output that only passed through the band during the ramp also passed.
     - The startup bench applies 18 uA (ideal output 6 uA) and requires the
       mean output over the last 0.5 us within 0.2 uA of 6 uA, with b1 to b3
       all high.
     - Not covered yet. Step *folder4 assembled with dc and startup
       benches*, with the startup bench and tests of its figure on a
       synthetic dead trace and a synthetic late trace, both of which must
       give 0 (folder4:spec:startup).
   * - R18
     - high
     - Comparator 3 at ss with 200 kOhm of rppd, 3 fF of CC, 50 fF on its
       node, ideal clamps and a copier edge that settles in 13.9 ns decides
       only 13.8 ns after the step, because its starved first inverter moves
       its output slowly. Three comparators with 2 um steering gates and the
       10 kOhm load settled to 2 % in 19.3 to 21.1 ns, and in 21.9 to 23.6 ns
       with 270 kOhm.
     - The comparator's decision is its own line of the row-5 budget. The
       first inverter's current, RC and the clamps are sized together with
       rows 1, 3 and 5, and if no split closes them, row 5 is the recorded
       row at risk.
     - On the schematic. With the regulated copier's edge at ss, comparator 3
       decides 6.58 ns after copy 3 crosses its tap, which happens 7.77 ns
       after the input's edge (make study-comparator at commit cb89272,
       without a wiring allowance). The trade table of doc/comparator.rst
       weighs current, RC and the clamps' drive against rows 1 and 3. Row 5
       follows in step *row 5 on the schematic* and on the extracted folder
       in step *step and sine benches*.
   * - R19
     - medium
     - At tt and 1.08 V with inverters of 0.15/2 um and 0.5/1 um and 200 kOhm
       of RC, the trip points differ by 5.69 mV over 200 samples and Zt is
       139.7 kOhm, so the threshold sigma is 0.041 uA against 0.025 uA, and
       gm RC at ss is 2.24 against 3.
     - The budget takes 5.7 mV and Zt from the first inverter's gm at tt and
       1.08 V, which puts RC near 270 kOhm (0.027 uA), traded against R18.
     - On the schematic. fukara size sets RC from the threshold sigma at tt
       and 1.08 V, 351 um of rppd (178 kOhm at tt), for a predicted
       0.0279 uA. The comparator study's 40 samples give 0.0241 uA (make
       study-comparator at commit cb89272), and Zt lies within 1 % of the
       prediction at ss and at tt.
   * - R20
     - medium
     - A fault that must fail a spec row reruns that row, so three faults
       rerun 40 samples each and the doubled copier branch five corners,
       about 125 runs on top of the 85 of the main run. At 35 s a run on
       2 cores that takes more than 60 minutes.
     - The plan counts about 210 runs and sets the dc sweeps at a few seconds
       and the transients well under a minute, measured as soon as folder4
       exists.
     - Not covered yet. Step *mismatch rows and faults*, with a run on
       2 cores before the faults land.
       Each closing note states the time of its signoff run. .ci/run of
       commit 02ba80a on a clean clone, held to 2 cores, took 69 s, of which
       24 s went to the copier cell bench at five corners and its 40 mismatch
       samples.
   * - R21
     - medium
     - In a DC sweep through breakpoint 3 at ff, -40 C and 1.2 V with 2 um
       gates, both transmission gates conduct over about 1 nA of input, the
       comparator and its steer cell rise from 10.1 to 43.0 uA and the output
       jumps 16 uA, because the second gate led to vdd. A 50 nA grid lands in
       that window now and then and fails fold_ok.
     - The second gate leads to a dump node held near the voltage of out,
       so the overlap moves almost no current.
     - Not covered yet. Step *comparator and steer drawn*, with the steer
       cell bench, and step *folder4 assembled with dc and startup benches*,
       with a stretch row of the dc bench in 1 nA steps around each
       breakpoint for the supply current and the rise test.

Findings of the fourth review
-----------------------------

The fourth review followed feasibility runs on the schematic, made outside the
project with ideal bias, taps and IY sinks. They stepped the whole signal
path: the regulated copier tuned for the copier sized from the tables, three
comparators clamped by sense inverters, steer cells leading to a dump node,
and the 10 kOhm load. Two further runs varied the comparators' area and
current. A single reviewer, given the requirements and the plan and nothing
else, then read the changed plan. The findings concern rows 1, 3 and 5 of the
assembled folder. None of them is covered yet, and only R24 touches what is
built, through the copier cell bench.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - high
     - Stepped from 0 to 20 uA at ss, 1.08 V and 125 C, the whole path
       settles out in 21.1 ns from the specification's ideal source and in
       24.2 ns once iin carries 0.5 pF, while the regulated copier on its
       own settles IX in 14.7 ns. Copy 3 needs 9.0 ns to reach its tap,
       comparator 3 another 9.4 ns to switch, and out a further 5.8 ns. IX
       is slower in the system (20.5 ns), since out climbs by about 0.2 V
       before the first decision and the comparator nodes overshoot to
       0.87 V. A 100 um IX cascode (25.9 ns) and an ideal clamp below 0.6 V
       (27.1 ns) both made things worse, and all levers at their best
       reached 19.8 ns.
     - Row 5 is the folder's principal risk. Its budget has three measured
       parts, the copy's rise to its tap, the comparator's decision and the
       output's tail after the last steer. A study on the project's own
       cells measures those parts and every lever (comparator current with a
       shorter RC, the copier's sigma line, steering size and node
       capacitance, boost devices, the stage's margin) and fixes the point
       before any cell is drawn.
     - Not covered yet. Step *row 5 on the schematic*, with the study's
       bench at ss, tt and ff, iin at 0 and at 0.5 pF, and its trade table,
       then step *step and sine benches* for row 5 on the extracted folder.
   * - R23
     - high
     - At ff, -40 C and 1.2 V with 20 uA in, the copier's branches draw
       110 uA, the stage and bias 20 uA and three comparators well past their
       thresholds about 17 uA, 5.6 uA apiece, near 147 uA of the 150 uA of
       row 1. Tripling the inverters' current costs about 11 uA and quicker
       sense inverters cost more, so either lever on its own breaks row 1.
       The review overstated the start by reading the comparators' 23 uA at
       other inputs as their draw at 20 uA, but what the levers cost is
       unchanged.
     - The supply table lists the comparators' measured current at each
       input. Current spent for row 5 must fit the margin left or be saved
       elsewhere (1 uA of Ika instead of 2 uA saves 5 uA), and for every
       point of its trade the row-5 study reports the peak supply current of
       the sweep at ff and 1.2 V.
     - Not covered yet. Step *row 5 on the schematic*, with the supply
       current in its trade table, then row 1 on the extracted folder in
       step *folder4 assembled with dc and startup benches*.
   * - R24
     - high
     - In every point of the whole-path runs out settled 1.4 to 4 ns after
       IX. After the last comparator switches its 4 uA, out has to settle
       into 0.16 uA through the 10 kOhm load, ln 25 = 3.22 time constants of
       the load with the capacitance on out, or 0.32 ns per 10 fF. No budget
       held that capacitance, and a copier bench with ix pinned at 0.62 V
       gave 12.4 to 14.7 ns for IX against 17.1 to 25.5 ns in the system.
     - The output's tail after the last steer is the third part of the
       row-5 budget, with a budget in fF for the capacitance on out, and the
       copier cell bench repeats its step with ix loaded by 10 kOhm to
       vdd / 2.
     - Not covered yet. Step *row 5 on the schematic*, with the tail
       estimate against its bench, and step *booster drawn*, with
       the copier cell bench's step into the load.
   * - R25
     - high
     - Row 5 counts on the extracted folder, yet all its figures so far are
       schematic ones, with ideal bias, taps and sinks and no wires. An
       extra 50 fF per comparator node costs about 1.3 ns and an extra 10 fF
       on out 0.32 ns, and the plan drew every cell before stepping any
       extracted path.
     - The row-5 study works with the extracted copier where one exists and
       with a stated wiring allowance on out, on the comparator nodes and on
       the gate line. Its target is 17 ns, keeping 3 ns for extraction, and
       only a run on an extracted path counts as an attempt at row 5.
     - Not covered yet. Step *row 5 on the schematic*, then the step bench
       on the extracted folder in step *step and sine benches*.
   * - R26
     - medium
     - At tt and 1.08 V over 40 samples, the regulated stage is allowed up
       to 0.08 uA of error on each copy, which shifts all breakpoints the
       same way. With the 25 nA quantization the mean of breakpoint 3 comes
       to 0.105 uA, and of 200 000 simulated sets of 40 samples at a sigma
       of 0.110 uA only 94.7 % pass row 3, against 95.8 % at a mean of
       0.1 uA.
     - The 0.1 uA allowed for the mean is shared out between the grid's
       quantization, the stage's error on the copies, the copier's
       systematic error and the comparator's offset, and the stage's own
       spread gets a line in the sigma table.
     - Not covered yet. Step *mismatch rows and faults*, which states the
       split in doc/folder.rst, section Budgets. The copier study measures
       the chosen stage's own error on the copier's input over 40 samples at
       tt and 1.08 V: a mean of 0.019 uA and a sigma of 0.67 uA, which alone
       is six times the whole sigma budget (doc/copier.rst, section Regulated
       input, make study-copier at commit 5e75312).

Findings of the fifth review
----------------------------

The copier study found its class-A stage's own offset. Runs kept outside the
project took that offset apart and tried two stages that pass no quiescent
current through the signal path, and one reviewer, given the requirements and
the changed plan only, read it (R27 to R33). A further run outside the project
added R34. The booster study of doc/copier.rst, section Booster, is the cover
named below, from ``make study-booster`` at commit 792c7b1.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R27
     - high
     - At tt and 1.08 V over 40 samples, the copier study's diode sense stage
       (3 uA of bias, a 1:4 NMOS mirror of 0.075 um2 units, gain 2) puts
       0.67 uA sigma on IX against the input, where the breakpoint budget
       leaves about 0.03 uA. The 1:4 mirror holds 91 % of that variance, and
       no sizing of such a stage with its nodes fast enough comes below about
       0.085 uA.
     - The class-A stage is ruled out. The copier stays a passive
       diode-connected mirror at DC, joined to the fast node through rppd,
       and a booster cut off at rest drives the gate line while the error is
       large.
     - Covered. The offset booster's IX error has the passive copier's sigma
       on the same samples at 20 uA (0.1184 against 0.1183 uA over 40,
       0.1132 against 0.1132 uA over 200), and no booster output conducts at
       rest in 40 of 40 or 200 of 200 samples. Rows 2 and 3 on the extracted
       folder come in step *mismatch rows and faults*.
   * - R28
     - medium
     - At ss, a voltage-mode stage whose fast node ends on a capacitor
       settles IX into its 0.16 uA band in 20.4 ns by the bench's definition,
       yet lies 0.2 uA low from 50 to 200 ns after the edge and reaches its
       DC value only 200 to 500 ns after it.
     - Each step bench also prints its final level against the dc value at
       the same input, and the booster study prints IX 200 ns and 1 us after
       the edge.
     - Covered for the copier. IX lies within 0.00085 uA of its DC value at
       20 uA 200 ns and 1 us after the edge at every corner with the offset
       booster. The folder's step bench with final_high_err_ua comes in step
       *step and sine benches*.
   * - R29
     - high
     - The feasibility booster (ratio 3, rppd near 45 um) settles IX in
       12.8 ns at ss, but 6 % more rppd or one pull-down unit less gives 12 to
       21 ns. A ratio of 1.5 left it conducting at rest in 2 of 40 samples.
     - The booster is sized for its spread. The study runs every MOS corner
       with res_wcs, res_typ and res_bcs and one drive unit either way, and
       the dead zone is wider than the sense copies' mismatch in every sample.
     - Covered, and the line is missed. The offset booster's spread table
       runs from 17.1 to 26.1 ns against 16 ns, and its drive units move no
       entry by more than 1.0 ns (fukara:booster_spread, pending). Its dead
       zone keeps it off at rest in 200 of 200 samples.
   * - R30
     - high
     - At ss with res_wcs and a settled fast node, IX's error at the
       hand-over is the dead zone over the resistor, 136 mV over 25.6 kOhm or
       5.3 uA for the feasibility booster, and its 12.8 ns holds only while
       the fast node still moves on a 100 ps edge. With 0.5 pF it took 34 ns.
     - The hand-over error has a line of 0.5 uA at ss with res_wcs and
       res_bcs, proven with a 5 ns ramp and with 0.5 pF, and an arrangement
       that cannot meet it is rejected.
     - Covered. On the 5 ns ramp the offset booster hands over at -0.42 uA
       with res_wcs and 0.02 uA with res_bcs. With 0.5 pF it lets go 2.9 and
       1.8 uA past IX's final value and IX takes 43.2 ns, which misses the
       line (fukara:booster_source_cap, pending). The ratio booster, whose
       ramp hand-over is -0.93 uA, is rejected.
   * - R31
     - high
     - IX settles 2.4 ns later in the system than alone with the class-A
       copier, and disturbances inside the booster's dead zone clear
       passively with 6 to 8 ns, so IX alone at 14 ns gives 17.7 to 18.8 ns
       in the system, over the 17 ns schematic line.
     - Row 5's schematic line is the later of the three-part sum and IX's
       settling in the system. IX's cell-bench line becomes 13 ns at ss.
     - Not covered yet. The booster study measures IX alone, 24.3 ns at ss
       against 13 ns (fukara:booster_settling, pending). IX in the system
       comes in step *row 5 on the schematic*.
   * - R32
     - medium
     - A 0.2 uA step puts 5 mV across the resistor against a dead zone of 70
       to 136 mV, so the stability check never turns the booster on, while
       the 5 MHz sine runs it at its edge near the first breakpoint.
     - The 0.2 uA steps stay for the passive loop. Steps of 1.2 and 2 times
       the hand-over error, ramps of 0.1 and 0.3 uA/ns and the sine exercise
       the booster's edge at ss and ff with 0 and 0.5 pF and over 40 samples,
       and sustained toggling fails.
     - Covered. No 0.2 uA step turns a booster on, and with the offset booster
       the loop overshoots such a step by 1.5 % at most. No case toggles. The offset booster turns
       on up to 3 times on the 0.3 uA/ns ramp and twice in a half period of
       the sine. Its dead zone on the bench is twice the tables' estimate, so
       the steps of 1.2 and 2 times the record's release error leave it off,
       which is a listed miss of the estimate in tests/test_booster.py.
   * - R33
     - medium
     - At ff, 1.2 V and 125 C the feasibility booster's off devices leak 6 to
       15 nA each and move IX by 0.011 uA, over the 0.01 uA line.
     - The pull devices get a longer channel or a stack, and the spread of
       one drive unit is run again.
     - Covered. The offset booster's pull-down reaches the gate line through
       a PMOS switch whose gate sits at the supply at rest, and carries
       0.5 pA at 4 uA and 0.03 pA at 20 uA at ff, 1.2 V and 125 C. IX's DC
       error there stays within 0.0002 uA of the passive copier's.
   * - R34
     - high
     - At ss on a 100 ps step, a booster built to the hand-over line (ratio
       near 1.06, a slow, well-matched mirror) hands over at 0.32 and 0.39 uA
       but overshoots IX by 10 uA and takes 66 ns, because the current in the
       resistor is IX's error plus the 4 to 5 uA that recharge the fast node.
     - The hand-over line stays, the study prints IX's overshoot and the
       fast node's capacitance and climb, and an arrangement must read IX's
       error without the fast node's recharge, or the study names which line
       it keeps and the miss stands in pending.
     - Covered, and the finding stands. The offset booster's fast node
       carries 44.3 fF and climbs at 42 mV/ns after its dip, and IX
       overshoots by 0.42 uA at ss and up to 2.85 uA at the faster corners.
       The study keeps the hand-over line and misses the settling line
       (fukara:booster_overshoot and fukara:booster_settling, pending).
