Folder
======

folder4 turns an input current I into a saw-tooth. Its output is I - k IF,
where k is how many of the breakpoints IF, 2 IF, ..., (N - 1) IF lie below I.
Beyond the last breakpoint the output goes on rising. This release builds the
folder with N = 4 folds of IF = 4 uA and a reference current IREF = N IF = 16
uA, so the input range of 0 to (N + 1) IF = 20 uA holds breakpoints at 4, 8 and
12 uA, and the output ends the range at 8 uA. The comparators' outputs b1 to b3
form the coarse code of the ADC.

Figures on this page are of three kinds. A run figure comes from a command of
this project and names that command and its commit. An outside figure comes
from a feasibility run on the schematic, with ideal bias, taps and sinks, that
was kept outside the project, and it names the review finding it belongs to
(doc/design_review.rst). Every other figure is a first-order budget estimate
from the kit's constants and the device tables. The benches replace budget and
outside figures as the cells land.

How it works
------------

copier4 mirrors the input current onto N outputs of the input device's size:
the comparator copies icp1 to icp3 and the output copy IX. scaler4 mirrors IREF
in units of IF / 2 onto the comparator taps (k IF for comparator k), one fold
sink IY of IF for each comparator, the keep-alive sinks and the bias currents.
Comparator k compares copy k with tap k and raises bk once the input exceeds k
IF. Steer k then takes its IY sink's current from out instead of from a dump
node held near out's voltage, so every IY sink conducts in both states and the
changeover moves almost no current (R21). IX less the steered sinks gives I - k
IF at out. copier4 is the only mirror between iin and out.

A keep-alive current Ika of 2 uA flows into the copier's input on top of the
signal, and a matched scaler sink removes it from each copier output again. The
copier therefore never cuts off, and a falling step has no n UT C / t tail
(R11). The copier's input is to be regulated: a stage with current gain k
drives the gate line from a fast, low-impedance node, and a common-gate input
device on iin keeps the source's capacitance outside that loop (R15, S3).
copier4 as drawn is still passive.

The comparator is an inverter with RC (rppd) and CC (cap_cmim) in its feedback.
A twin of that inverter, of the same size and placed next to it, makes the
decision, so the threshold is the difference of the two trip points over the
transimpedance Zt. RC is near 270 kOhm for a Zt of about 200 kOhm, and gm RC
stays at 3 or more even where gm is lowest, since Zt changes sign at gm RC = 1.
CC is a few fF, chosen for damping (R1, R19). Sense inverters that swing from
rail to rail drive two clamps, which hold the node where copy and tap stay
saturated and are both off at the threshold (R16, S2).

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

Operating range and corners
---------------------------

The folder works from 1.08 V to 1.32 V and from -40 C to 125 C. The five
corners are locked in signoff/folder4.limits.toml, and tests/test_spec_table.py
checks this table against that file.

.. list-table:: Corners
   :header-rows: 1
   :widths: 14 12 14 18 42

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cmim
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical

Mismatch runs take 40 samples with fixed seeds at tt and 1.08 V. The crossings
that the five corners miss are run once outside CI, in the step *crossings*: ss
devices at -40 C, ff devices at 125 C and 1.08 V, and passives skewed against
the transistors. Any crossing that breaks a row is mended and then checked by a
row of its own, or it is listed as unmet.

Specification
-------------

The table below holds the rows of the locked limits file
signoff/folder4.limits.toml. Every row is judged on the extracted folder4, at
the corners named. No limit is ever eased to meet it. The documents call the
binding rows by number: row 1 is supply_current, row 2 segment_error, row 3
breakpoint_error_1 to _3, row 4 fold_yield, row 5 settling_rise and row 6 area.

The table is written by ``make spec-table`` from the limits file, and
tests/test_spec_table.py checks it against that file. The project's own rows
(the breakpoint errors at every corner, startup, scaler_gate_recovery and the
rows of the copier cell bench) are in signoff/folder4.toml, those of the ring
oscillator in signoff/ring5.limits.toml, and the N = 8 folder's rising settling
(at most 30 ns for a 0 to 36 uA step) in signoff/folder8.limits.toml.

.. include:: folder4_spec.rst

Benches
-------

Each folder bench will be an ngspice deck in benches/ that places folder4 by
its name, takes its supply from {vdd} and prints every figure as a line
"name = number". The bench supplies iref with an ideal 16 uA source, draws the
input from iin with an ideal current sink and loads out with 10 kOhm to an
ideal vdd / 2. These ideal parts belong to the bench, and no cell contains
them. None of the four benches is built yet, and each stays open through its
rows in signoff/pending.

.. list-table:: Benches of the folder
   :header-rows: 1
   :widths: 10 55 35

   * - Bench
     - Stimulus
     - Figures
   * - dc
     - input swept from 0 to 20 uA in 50 nA steps
     - idd_max_ua, seg_err_ua, bp1_err_ua to bp3_err_ua, fold_ok
   * - step
     - input pulsed from 0 to 20 uA and back with 100 ps edges, 200 ns at
       each level
     - settle_rise_ns, settle_fall_ns
   * - sine
     - 5 MHz sine from 0 to 20 uA, one period to start and two measured
     - missed_folds, worst_lag_ns
   * - startup
     - vdd rises from 0 V in 1 us while IREF and an 18 uA input are applied
       (ideal output 6 uA), all nodes start at 0 V, 5 us in all, every
       corner at -40 C and at 125 C
     - started: 1 if the output, averaged over the final 0.5 us, lies
       within 0.2 uA of 6 uA while b1, b2 and b3 read high, else 0

The project adds stretch rows where no locked row looks: the dc bench's
breakpoint errors judged at all five corners (R12), a dc sweep with 1 nA steps
near every breakpoint that checks the supply current and fold_ok's rise test
(R21), and the cell benches of copier4 (doc/copier.rst) and of the comparator.

Reference model
---------------

The post script of the dc bench computes its figures with the reference model,
the ideal map I - k IF written from its definition and from nothing in the
circuit. It is not built yet (fukara:reference_model in signoff/pending).

- Output error: at each input, the current from out into the load less the
  ideal output.
- Jump: a run of falling sweep intervals, each next to the last and extended
  as far as it goes, whose falls sum to at least IF / 2. A fold may spread
  over several points when one lands inside a steering changeover (R6).
- Breakpoint: the input at which the output crosses the middle of its jump,
  interpolated linearly inside the run. Its error is that input less k IF,
  and a missing breakpoint counts as an error of 20 uA. On the 50 nA grid an
  ideal fold at k IF reads 25 nA high, and that quantization stays in every
  breakpoint error and in the mean of row 3.
- Segment error: the worst absolute output error among the points farther
  than 0.1 uA from each span that joins an ideal breakpoint to its simulated
  one.
- fold_ok: 1 if four conditions all hold, else 0. The sweep shows exactly
  N - 1 jumps. Away from the jumps no step between neighbouring points falls
  by over 1 nA. No step anywhere rises by over IF / 2. Away from the
  breakpoint intervals every point stays within IF / 2 of the ideal map. A wrong-sense comparator produces a rise of IF, which fails.
- idd_max: the peak current drawn from vdd during the sweep, not counting the
  bench's own input and reference sources.
- Settling time: the time from the midpoint of the input edge until the
  output enters, for the last time, a band of plus and minus 2 % of the output
  step about its final value, which is the output's mean over the level's last
  20 ns.

Budgets
-------

The folder's conflicts meet in the copier and the comparators: one copier
device and one comparator serve rows 1, 2, 3 and 5 at once, so those rows share
one budget, and each copier output is as large as the copier input (R8). Every
figure in this section is a first-order budget estimate unless it names a run,
of the project or outside it.

.. list-table:: Headroom at ss (1.08 V, 125 C)
   :header-rows: 1
   :widths: 20 40 40

   * - Stack
     - Budget
     - Reason
   * - IX source: copier device and cascode
     - Vdsat(copier, 20 uA + Ika) + Vdsat(cascode) + 50 mV at most 0.46 V
     - with 8 uA of output at 1.08 V, out sits at vdd / 2 + 8 uA x 10 kOhm
       = 0.62 V, and 1 % lost from IX is all of row 2 (R3)
   * - scaler sinks: unit and cascode
     - Vdsat(unit) + Vdsat(cascode) + 50 mV at most 0.5 V
     - the taps work near vdd / 2 and the IY sinks near out minus the drop
       across the steer, and at 125 C NMOS mobility is down to about 0.6 of
       its 27 C value (R4)

The sized copier meets the first line (doc/copier.rst, section Sizing from the
tables). Scaler units run near gm/ID 10 at about 50 um2 each, and the cascode
bias sink works at 0.3 V.

Row 3 asks for the mean plus and minus 3 sigma of each breakpoint error to stay
within 0.5 uA over 40 samples. A sigma estimated from 40 samples scatters by
about 11 %, so the budget holds the true sigma to 0.110 uA, which passes on
about 95 % of seeds, and the mean to 0.1 uA (R5). The third breakpoint is the
worst, with 12 uA plus Ika in the copier.

.. list-table:: Sigma at the third breakpoint, tt and 1.08 V
   :header-rows: 1
   :widths: 70 30

   * - Contribution
     - Sigma
   * - copier pair (input and copy 3) at 14 uA, including the W and L
       terms (devices of 31.4 um2 at L 1.4 um)
     - 0.095 uA
   * - keep-alive sink pair at comparator 3
     - 0.020 uA
   * - scaler pair (reference and tap 3), NMOS units near 50 um2 at gm/ID
       about 10
     - 0.035 uA
   * - comparator threshold, 5.7 mV of trip-point mismatch over a Zt of
       about 200 kOhm
     - 0.028 uA
   * - total, root sum of squares
     - 0.107 uA
   * - budget
     - 0.110 uA

.. list-table:: Mean of the breakpoint error, at most 0.1 uA
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Share
   * - quantization of the 50 nA grid
     - 0.025 uA, fixed by the dc bench
   * - the regulated stage's error on the copies
     - at most 0.08 uA, the stage's requirement below
   * - the copier's systematic error
     - not split yet
   * - the comparator's offset
     - not split yet

The first two shares alone come to 0.105 uA, above the 0.1 uA of the mean.
Simulated sets of 40 samples at a sigma of 0.110 uA pass 94.7 % of the time at
that mean against 95.8 % at 0.1 uA (R26). The split, with the
stage's own spread in the sigma table, is set in the step *mismatch rows and
faults*.

Sized for the copier line, the copier devices put about 1.25 pF on the copier's
gate line at ss, a budget estimate. doc/copier.rst gives the measured figure.
When the VT term dominates the mismatch, the gate line's pole falls with the
square of the sigma line, so each tightening of the copier line costs settling
(rows 3 and 5 are traded in doc/copier.rst, section Rows 3 and 5). The passive
copier4 settles IX into 0.16 uA in 38.5 ns at ss with Ika of 2 uA (the copier
cell bench in the signoff run at commit 282302e, doc/copier.rst), so the
passive mirror cannot close rows 3 and 5 together, and the input is to be
regulated.

.. list-table:: The regulated copier input
   :header-rows: 1
   :widths: 30 35 35

   * - Requirement
     - Budget
     - Reason
   * - slow pole of the loop
     - near k gm / CG, with k the current gain from the fast node onto the
       gate line CG, and gm that of the input device
     - a gate driver without gain would need tens of uA for the same speed
       (R15)
   * - pole of the fast node, gX / CX
     - at least three times the slow pole
     - a stable loop without ringing
   * - phase margin
     - at least 60 degrees at every corner, at 0 and 20 uA of input, with 0
       and 0.5 pF on iin (the worst case is expected at 20 uA and 0 pF)
     - the source's capacitance on iin (S3)
   * - input pin
     - the source of a common-gate input device, never the fast node
     - 0.5 pF on the fast node would put a low pole inside the loop
   * - stage's error on the copies
     - at most 0.08 uA at any input and corner, and not dependent on the
       input
     - every copy carries it, and row 2 has 0.2 uA in all
   * - gain error gG / (k gm)
     - at most 0.3 %
     - gG is the conductance seen at the gate line (R15)
   * - stage current
     - 16 uA, in the supply table
     - row 1
   * - IX's rising settling at ss
     - into 0.16 uA in about 14 ns
     - IX's share of row 5

An outside run of one such stage on the copier as sized, made for the fourth
review (R22, R24), needed k near 3.25 and settled IX in 12.4 ns at ss with no
capacitance on iin and 14.7 ns with 0.5 pF, with at least 60.5 degrees of
margin and about 16 uA. The step *copier input study* chose such a stage
from two candidates, found it ruled out by its own offset (R27), and then
chose a booster that is cut off at rest from two arrangements (doc/copier.rst,
section Booster).

Row 5 is where the folder is most at risk. The output's rising settling falls
into three parts, each with its own lever, and all three must fit in 17 ns on
the schematic with a stated allowance for wiring, which leaves 3 ns of the 20
ns for extraction (R25).

.. list-table:: Rising settling at ss, three parts
   :header-rows: 1
   :widths: 24 46 30

   * - Part
     - Set by
     - Outside run of the whole path (R22)
   * - copy 3's rise to its tap
     - the regulated copier and the source's capacitance on iin
     - 9.0 ns with 0.5 pF on iin
   * - comparator 3's decision
     - its starved first inverter, RC, the node's capacitance and the clamps
       (R18)
     - 9.4 ns
   * - out's settling after the last steer
     - the 10 kOhm load and the capacitance C_out on out: the last steer
       moves 4 uA and out must come within 0.16 uA, which takes ln 25 = 3.22
       time constants, 0.32 ns per 10 fF on out (R24)
     - 5.8 ns
   * - all three
     - at most 17 ns on the schematic with the wiring allowance
     - 24.2 ns, and 21.1 ns with the ideal source of the specification

C_out gets its own budget in fF in the step *row 5 on the schematic*, which
measures the three parts and the levers on the project's own cells and chooses
the point before the cells are drawn (R22, R24). Each lever buys 1 to 3 ns and
costs another row: comparator current against row 1, the copier's sigma line
against row 3.

.. list-table:: Supply current at 1.2 V, 20 uA of input
   :header-rows: 1
   :widths: 70 30

   * - Branch
     - Current
   * - copier input and IX, with Ika of 2 uA
     - 44 uA
   * - comparator copies, with Ika
     - 66 uA
   * - regulated input stage with its 1:k mirror
     - 16 uA
   * - cascode bias
     - 4 uA
   * - three comparators away from their thresholds, counting first
       inverter, sense inverters and clamps, at ff and -40 C
     - 18 uA
   * - total
     - 148 uA
   * - row 1
     - 150 uA

20 uA of input is the worst case, because the copier's branches dominate. At
zero input the clamps supply the taps' 24 uA, but the copier then carries only
Ika.
Outside runs measured about 17 uA for three of today's comparators at 20 uA of
input and as much as 23 uA at other inputs (R22, R23). The comparator study
(doc/comparator.rst) measures 21.1 uA for three comparators of the chosen
point at 20 uA of input and 37.1 uA at most over the input range, and 17.4 uA
for its slower point of least current. Any lever that spends
current on row 5 is paid from the 2 uA of margin, and the row-5 study reports,
for every point of its trade, the peak supply current over the sweep at ff and
1.2 V (R23). Halving Ika to 1 uA frees 5 uA but slows the falling step.

The folder's area is estimated near 7500 um2 against the 10000 um2 of row 6:
about 2200 um2 of mirror gates, most of it in scaler4, and about 500 um2 for
each of the three RC resistors. One signoff run of folder4 is expected to hold
about 210 simulations, faults included, which must end within 60 minutes on 2
cores (R20).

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

On copier4, ``make rings`` at commit 898315c prints a closed ntap ring around
66 PMOS gates, tied to vdd, with contacts at most 0.608 um apart (at the ring's
upper right-hand corner).
signoff/folder4.toml plants the fault guard_ring_cut, a 2 um gap in the left
side of copier4's ring (tests/faults/guard_ring_cut.patch applied to a copy of
the layout generator), which the rule must report as open on Activ.

Rules for the cells not yet drawn
---------------------------------

These rules come from the cases of the second review round (S1 to S3 in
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

Order of work
-------------

The project is built in these steps, of which steps 1 and 2 are done in this
release. doc/design_review.rst names the step in which each open finding will
be covered by these titles.

1. copier4 with its cell bench
2. chars and size
3. copier input study
4. comparator on the schematic
5. row 5 on the schematic
6. booster drawn
7. scaler4 and bias
8. comparator and steer drawn
9. folder4 assembled with dc and startup benches
10. step and sine benches
11. mismatch rows and faults
12. Optuna refinement and fukara verify
13. views
14. crossings
15. ring oscillator
16. N = 8 folder's settling
