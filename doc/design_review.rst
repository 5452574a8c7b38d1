=======================
alftiles design review
=======================

1 Scope
=======

The architecture plan was reviewed by reviewers who worked by reading and
arithmetic on the plan alone. The table of section 2 follows each of their
findings to the test or run that covers it in this project. A row whose test is
not written yet says so plainly. The block became a frequency-locked loop after
the second review, and section 4 follows the findings made on the loop plan.
Section 5 lists findings of the project's own sizing runs, section 6
the review of the OTA and CMFB arrangement, and section 7 the findings of the
closed loops of the project's cells that the re-sizing of the ring and the
control stage and the rebuilt reference answer.

2 Findings of the plan review
=============================

The following table lists the thirteen findings of the plan review. R1, R3,
R6 to R9, R12 and R13 carry over to the loop. R2, R4, R5, R10 and R11 were
made on the open-loop plan and are superseded by S2, L1, R16 and R18 of
section 4, and their rows say what still applies. The project so far holds
its skeleton, the twelve tiles, the layout check, the device
characterisation, the sizing script with its bound check and loop gain, the
ring cell alf_ring, the control stage alf_control, the SC converter alf_sc,
the reference alf_reference, the input network alf_input, the OTA alf_ota and
its CMFB alf_cmfb on schematic with their studies, and their Tcl tests under
``make test`` and a signoff run.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1 Trim legs sink current
     - high
     - The first plan put the trim as an NMOS mirror on the node that feeds
       the NMOS ring diode, so its legs took code x Iu away from the ring.
       With the plan's figures f(ENV min) dropped to about 155 MHz, the ring
       stopped at ENV max, and a higher code gave a lower frequency.
     - The trim is a mirror tile whose reference diode carries IS. Its base
       leg of B units and its switched legs of 1, 2 and 4 units deliver
       IS x (B + code)/B to the ring bias, so a higher code raises f.
     - The cover bench, which prints the chosen code, and a test of the trim
       search that checks f rises with the code at tt. Not written yet.
   * - R2 Span ignores the resistor corner and the trim step
     - high
     - The span goes as 1/Rin, and ss is paired with res high, where
       res_high_po is 370 instead of 325 ohm/sq and its temperature
       coefficient adds 3% at 85 C. Rin is then 1.175 times nominal at ss_hot
       and 1.10 times at ss_cold. A tt span of 180 MHz with a ring 17% slow
       kept only 127 to 135 MHz against the 150 MHz that coverage needs,
       before any trim quantization.
     - The trim scales the whole control current, so it restores span and
       centre together. Only the Rin share and half a trim step remain, and
       the tt span target is 240 MHz (-600 MHz/V).
     - The coverage row at ss_hot and ss_cold, on schematic and after
       extraction. Not written yet.
   * - R3 Trim range too short
     - high
     - Seven steps of 4% gave a range of 28%. Recentring a ring that is 17%
       slow or fast takes about 35% plus one step.
     - Code 0 to code 7 spans at least 1.6 to 1, and no step exceeds 9%.
       Superseded by R19, whose trim spans 1.875 with steps of 12.5% to
       7.1%.
     - The reference study judges the range of IR from code 0 to code 7 at
       ss_hot and ff_cold (R20). The cover bench at all seven corners, with
       the chosen code printed, is not written yet.
   * - R4 The 40% starve rule and 550 MHz at ss cannot both hold
     - high
     - The first feasibility ring peaked near 0.7 to 1.0 GHz at ss, -40 C,
       1.08 V, so the 40% starve rule held it to about 290 MHz. Without the
       rule the ring runs compressed, and the 1% linearity figure of the
       first plan had nothing behind it.
     - The rule is dropped. The plan carries the measured ceilings (1.02 GHz
       at ss, -40 C, 1.08 V and 1.30 GHz at 1.2 V) and a wide-starve f(I)
       table. The ring topology is chosen from measured f(I) curves. The
       linearity budget puts the ring alone near 3% and asks for a higher
       ceiling or a controlled even-order term in IS, with no more than 2%
       shown on schematic before layout.
     - Superseded by L1. The f(I) curves of the ring cell are measured by
       ``make ring-study`` at every corner at 1.2 V and 1.08 V. The linearity
       row on schematic is not written yet.
   * - R5 The CMFB holds gate voltage, not current
     - medium
     - With the OTA output common mode held fixed, IA + IB grows with the
       square of Vid. The single-ended copy MA' carried this bow of 2.3 to
       4.2% of span into the ring.
     - The control current is IF + k x (IA - IB), with MB' folded through an
       NMOS mirror. The even-order term cancels to the matching of the
       mirror.
     - The linearity figure of the sweep bench and a converter-only sweep of
       IS against Vid with a line fit. Not written yet.
   * - R6 Probe and ota benches cannot cut a loop inside the extracted block
     - high
     - Signoff simulates the flat extracted netlist of alf_pfm. A deck can
       instantiate it and read its inner nets but cannot place a probe inside
       it, and an ideal element in the schematic fails LVS. So
       ``probe.loop_pm_deg``, ``probe.cmfb_pm_deg`` and ``ota.gain_db`` had no
       bench that could run.
     - The probe bench is a tclsh command bench. It copies
       ``$SIGNOFF_NETLIST``, moves the gates of the loop receivers to new
       nets, inserts a Middlebrook probe and runs AC. OTA gain is read in
       closed loop as (VOP - VON)/(XA - XB) from AC driven at ENVP and ENVN.
     - The probe bench's own test, which cuts and measures a fixture netlist
       whose loop gain and phase margin are known by hand. Not written yet.
   * - R7 A stopped ring passes rows bounded on the other side
     - high
     - A stopped ring printed a frequency of 0. The settle time then came out
       as 0 ns and passed its maximum, the coverage margin at ENV max came
       out as 400 MHz, and a Monte Carlo sample stalled at ENV max counted as
       covered.
     - A bench that sees fewer than four edges prints values that fail its
       own row. These are a margin of -550 MHz, covered 0, settle and recover
       times equal to the run length, and a supply current of 99 mA. The
       startup and step benches also require a final frequency from 400 to
       550 MHz.
     - Tests of the edge counting of each bench with a ring held stopped.
       Not written yet.
   * - R8 The cm bench cannot see its nets under a layout fault
     - high
     - Under a layout fault a bench can probe only nets labelled in the top
       cell. The cm figure reads the OTA outputs and the CM reference, which
       were unlabelled inner nets. The crossed-CMFB run would end in an
       ngspice error, and a crash does not count as a catch.
     - XA, XB, VOP, VON, VREP, VCMREF, VCMSENSE, node S, VGN, VGP and every
       ring stage output are labelled on metal in the top cell.
     - The cmfb_crossed_cm fault entry, run after extraction. Not written
       yet.
   * - R9 The crossed-CMFB duty entry is predicted to miss
     - high
     - With the CMFB crossed, the control current stays near IF at either
       rail and the ring runs near its centre frequency. The buffer then sets
       the duty, so the duty row still passes.
     - None. The design is not weakened to catch a fault. If the entry is not
       caught, it stays in as a pending row under ``pfm:faults`` that gives
       this analysis, and it holds the release while it stands.
     - The cmfb_crossed_duty fault entry, on schematic and after extraction.
       Not written yet.
   * - R10 CI time does not close
     - medium
     - Startup, step and cm were costed at one 20 ns transient each, while
       their rows need 200 to 600 ns. The fault rebuilds and the Monte Carlo
       at the corner rate were left out. The recount comes to about 150
       core-minutes, which is 76 minutes on 2 cores against a limit of 60.
     - Cost is counted in simulated ns. Long benches stop once their figure
       is decided, and the Monte Carlo runs one transient per sample with
       TRIM stepped inside it. The cost per ns is measured on the converter
       schematic, before the block layout exists.
     - The ring study measures the cost per simulated ns of the ring cell
       on schematic at tt and the time each run spends loading the kit,
       and the Ring study, section 8, gives both. A timed whole signoff run
       on 2 cores is not written yet.
   * - R11 CMFB amplifier tail room at ff, 85 C
     - medium
     - The drop of the native follower falls from 0.13 V at ss, -40 C to
       about 0 V at ff, 85 C. A CMFB pair sized at the cold corner keeps only
       0.04 to 0.06 V of tail room when hot, so the CMFB gain falls where the
       OTA gain is also lowest.
     - The headroom budget has an ff, 85 C column. The follower bias and the
       CMFB pair are sized for 0.15 V of tail room at both corners.
     - The cm_error and cmfb_loop_gain rows at ff_hot, whose benches come
       with the block. On the cell the OTA study (OTA, CMFB and input
       network study, sections 4 and 7) puts the error pair's tail node at
       0.197 V at ss, -40 C, 1.08 V and 0.428 V at ff, 85 C, 1.2 V, and the
       tail keeps 95 and 282 mV over its Vdsat there. The tail room of the
       plan is read as the tail node's voltage, as in its headroom table,
       and the study gives both. The followers drop 0.03 V at ss, -40 C and
       sit 0.22 V above their gates at ff, 85 C. The common-mode error is at
       most 9.95 mV and the CMFB loop gain at least 34.3 dB at every
       condition.
   * - R12 The Monte Carlo row narrowed its corners without a reason
     - low
     - The sign-off tool asks for a reason when a row names fewer corners
       than the corner table. The Monte Carlo row names only ss_cold and
       ss_hot and gave none.
     - The locked row gives its reason, and the locked specification table
       passes ``signoff validate``.
     - Done. The project's sign-off configuration includes the locked
       specification table, and every signoff run reads and checks it, with
       its lock check passing. ``signoff validate`` on the locked table
       reported "The keys, types and limits are valid."
   * - R13 Faults came after their parts
     - medium
     - The starve and CMFB faults were planned for the sixth step of the
       order of work, after the ring and the CMFB that they test were due in
       the fourth and third steps.
     - Each fault comes with its part. The guard-ring fault comes with the
       pair tile, the CMFB faults with the CMFB, the starve fault with the
       ring, and the ring short with the block layout.
     - The faults check of every signoff run. The first entry,
       ring_guard_deleted, came with the pair tile and the layout check. It
       removes the guard ring from the ABBA drawing that the pair and
       keeper tiles share, and the signoff run
       counts it as caught when ``make check-layout`` fails with a line about
       the guard ring. The layout check itself is covered by
       ``tests/test_layout_check.tcl``, whose test
       ``layout_check_ring_gap_fails`` fails a ring with a gap of one grid
       step. The entries ring_tap_columns_deleted and
       ring_mcon_rows_deleted came with the check of the cuts along the
       sides of the ring. They leave out the licon columns of the left and
       right sides and the mcon rows of the top and bottom sides. In the CI
       run the faults check of signoff counted three entries of three as
       caught, these two among them. The other faults are not written yet.

3 Second review cases
=====================

A second review of the plan, made by reading alone with nothing simulated,
found the four cases in the following table. Each held for the open-loop
plan, and the loop plan carries the fix of each. The last column gives the
state in this project.

.. list-table::
   :header-rows: 1
   :widths: 14 38 28 20

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - S1 No power-up test at ENV max
     - The architecture plan, section 7.3, sets the start limit at 15 uA,
       but the table of section 9 shows no start at 20 uA in every ss column.
       At ss, 85 C, 400 MHz takes about 23 uA (450 MHz at 30 uA and a slope of
       7 MHz/uA), so ENV max sits just above a known failure. The startup
       bench asks for a final frequency of 400 to 550 MHz while coverage asks
       for f(ENV max) <= 400 MHz. A good block would fail the bench at ENV
       max, so the bench will be run near Vid = 0. A ring that keeps running
       at 23 uA but cannot start there passes every row, and a user who
       powers up at ENV max gets no output.
     - Run startup at both envelope ends at the chosen code. Compare the
       final frequency with the sweep frequency at that input instead of
       with 400 to 550 MHz. Set the start current limit per corner.
     - Start bound built. The ring study measures the start current from
       rest at every condition, and the bound check of ``make sizing``
       requires IMIN of at least 1.3 times it. The ring study with junction
       areas (Ring study, section 2) gives the largest start current,
       2.75 uA, at ss, -40 C, 1.08 V. IMIN is 4.5 uA, so the start bound of
       ``make sizing`` allows at most 3.46 uA, and it is met at every
       condition. The startup bench at both envelope ends is not written yet
       and stands in the pending row ``pfm:spec:startup*``.
   * - S2 Ring and span chosen without ss_hot at 1.08 V
     - The mc_coverage row runs at ss_hot and 1.08 V. The budgets take Rin
       from ss_hot but the ring from ss, -40 C, and no f(I) curve is planned
       at ss_hot, 1.08 V. Scaling the ss, 85 C column by the loss from 1.2 to
       1.08 V seen at -40 C gives 415, 500, 546 and 583 MHz at 30, 45, 60 and
       80 uA. 400 to 550 MHz then needs about 28 to 62 uA, a ratio of 2.2.
       The converter swing is 0.38/1.175 = 0.32 of IF, a ratio of only 1.95,
       and the trim cannot change a ratio.
     - Add ss_hot at 1.08 V to the measured f(I) curves. Set k/Rin, IF and
       the trim range from the current ratio needed there, with margin for
       mismatch, before layout.
     - Ring part built. The ring study measures f(I) at ss, 85 C, 1.08 V
       with every other corner, and the reach bound of the control range is
       judged there. In the loop the span depends on x alone, which
       ``make sizing`` prints, 0.255 at ss_hot against 0.300 at tt. The
       coverage and Monte Carlo rows are not written yet and stand in the
       pending rows ``pfm:spec:coverage*`` and ``pfm:spec:mc_coverage*``.
   * - S3 Stop rule takes drift as settled
     - The startup and step benches stop when two frequency windows agree.
       After a VDD step, a frequency 6% off that recovers with a 250 ns time
       constant comes within 2% only after 250 x ln 3 = 275 ns and misses the
       200 ns row. Two adjacent 20 ns windows still differ by less than 0.5%,
       so the bench stops at once and takes a value about 5% off as settled.
       It prints a few tens of ns and the row passes. Startup has the same
       fault against its 500 ns limit.
     - Take the settled frequency from a separate run at the constant final
       VDD, started from the settled bias point. Stop early only when the
       windows lie within 2% of that value.
     - Not built yet. The rule stands in the pending rows
       ``pfm:spec:supply_step*`` and ``pfm:spec:startup*``.
   * - S4 Zero-current state of the V-to-I converter
     - At ss, -40 C, with VDD and IBIAS on and the envelope source still at
       0 V, XA and XB are too low for the NMOS pair. The load pulls VOP and
       VON to VDD and turns MA and MB off. When the envelope rises to its
       0.45 V common mode, no current flows in Rin, so XA and XB sit at
       0.45 V while the pair needs 0.55 V plus its tail voltage. The CMFB
       drives only the load and cannot pull the outputs down. IS stays at IF
       and OUT runs near its centre frequency whatever the envelope. The
       planned benches ramp VDD from 0 with the gates discharged, which turns
       MA and MB on, so none of them enters this state.
     - Add a start device that pulls VOP and VON down while XA and XB are
       low, or a CMFB that can cut the load fully. Add a startup case that
       applies the envelope after VDD.
     - The input network alf_input holds the ICM sinks and IF, mirrored from
       its own bias current, and no device of it depends on the OTA. In the
       review of section 6, in runs that the project does not keep, the
       cells with a stand-in for the ring and converter ran with the
       envelope at 0 V, where XA and XB sat at 0.03 to 0.04 V and the ring
       kept running, and locked once the envelope arrived. The
       late-envelope startup case of the block stands in the pending row
       ``pfm:spec:startup*``.

S3 could not be simulated, because the bench it concerns is not built yet.

4 Findings on the loop plan
===========================

The loop plan was reviewed once more, and a feasibility run found L1 before
it. The project's sizing found R19, a review of the trim and reference
change found R20 to R24, and a later run on the project's ring cell found
R25. The following table lists L1 and the findings R14 to R25, with the
test or run of this project that covers each.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1 The open-loop ring cannot meet the linearity row
     - high
     - The ring's own f(I) curve bent by 9.8% of span at the control ratio
       that coverage needs at ss, 85 C, 1.08 V, and by 4.9% at tt, against
       the 3% row.
     - The block is a frequency-locked loop, and its frequency follows the
       envelope through resistors, currents and the SC charge.
     - The sweep bench's linearity row and the lock frequency against the
       formula at tt. Not built yet. The ring study of this project measures
       the curves that the loop steers, and its tables (Ring study,
       sections 2, 5 and 6) show the same bend. The slope df/dIS falls by 22
       to 52% from 400 to 550 MHz, most at ss, 85 C, 1.08 V.
   * - R14 The SC reference sags with frequency
     - high
     - Fed only by IR, the reference drop falls as the SC current rises, and
       the law bends by 1 to 9% of span.
     - IR at least 20 times the largest SC current at every code, or
       follower-driven references. The reference alf_reference holds VRN at
       VSS and drives VRP with a flipped voltage follower whose replica
       carries IR in RR (R20), with 2 pF of MIM on VRP.
     - The reference study (Reference, section 4) loads VRP with 16 uA at
       every code and condition. VRP moves by at most 0.82%, at ff_hot,
       1.08 V, code 7. The output resistance is at most 95 ohm, at ss_hot,
       1.08 V, code 7, against a bound of at least 452 ohm. The converter
       study (Converter study, sections 2 and 3) measures the SC current at
       tt against 2 f Cf (VRP - VRN) at 400 and 550 MHz, within 0.42% of the
       sizing's law. VRP lies 0.12%, 0.17% and 0.37% under its value with the
       ring stopped, at 400 MHz, 550 MHz and the top of the control range.
       The sweep's linearity is not built yet.
   * - R15 The transfer law counted the envelope current twice
     - high
     - Sized to x = 0.2/(Rin IF), the block would reach only a frequency
       ratio of 1.30 at tt against 1.375.
     - x = 0.1/(Rin IF), with IF leaving XA and the SC charge entering it.
     - The sizing script computes IF from x = 0.1/(Rin IF) with x = 0.30 and
       Rin = 32 kohm, which gives 10.42 uA, and prints x at every corner.
       The formula comparison at both envelope ends is not built yet.
   * - R16 Control pair, CMFB pair and switches had no headroom at ss, -40 C,
       1.08 V
     - high
     - PMOS control and CMFB pairs needed a common source above VDD, and a
       switch at 0.78 V had 0.30 V of drive.
     - NMOS control and CMFB pairs at an output common mode near 0.9 V,
       summing nodes near 0.3 V, NMOS switches, and settling checked at
       ss, -40 C, 1.08 V.
     - The converter study (Converter study, section 4) runs the SC
       converter alf_sc on the ring at IMIN + IT at ss, -40 C, 1.08 V and
       ff, -40 C, 1.2 V. The switch headroom at ss, -40 C, 1.08 V is given
       in the table that follows this one. The OTA's headroom column at the
       same corner is given in the second table after this one (OTA, CMFB
       and input network study, section 7), and no device of the input
       network, the OTA, the CMFB or the control stage has less than 84 mV
       of room at any of the fourteen conditions.
   * - R17 starve_halved could not fail coverage in the loop
     - high
     - The loop absorbed the slower ring, and coverage passed with the fault
       in.
     - The reach_high and reach_low rows of the specification, and the fault
       entry expects reach_high to fail.
     - The reach rows and the starve_halved fault entry. Not built yet. The
       reach bound of the bound check judges the ring alone against 700 MHz,
       10% above the 633 MHz row, and against 340 MHz.
   * - R18 The ring gain spread of 5 to 1 breaks the loop timing
     - medium
     - df/dIS ran from 13.5 to 2.5 MHz/uA over corners and band edges, so
       one integrator could not hold the crossover between 15 and 30 MHz.
     - A control stage whose gain rises with IS, holding the loop gain
       within 2 to 1.
     - The ring study measures df/dIS at both band edges at every
       condition, and the bound check prints the spread. With junction areas
       and the wiring estimate of R25 the ring study (Ring study, section 2)
       gives a spread of 3.33, from 27.14 MHz/uA at ff, -40 C, 1.2 V and
       400 MHz to 8.16 MHz/uA at ss, -40 C, 1.08 V and 550 MHz. With the
       control stage alf_control, an NMOS pair in strong inversion, the whole
       loop gain spreads by 3.04 in ``make sizing``, unmet against 2
       (R23 and section 5).
   * - R19 The trim range did not cover the resistor and capacitor corners
     - high
     - With a trim of 1.61 to 1 and x = 0.26, the characterised spread of
       1.92 to 1 in RR x Cf left ss_hot at code 7 with f(ENV min) at
       543 MHz against 550 MHz.
     - The trim mirror has a base leg of 8 units and legs of 1, 2 and 4, so
       IR = IBIAS x 8/(8 + code) and the range is 15/8. The span target is
       x = 0.30 at tt with the tt code at 3. RR is drawn as the Rin tile, so
       both follow one resistor corner.
     - ``make sizing`` (span and trim table at the measured VRP) gives a
       coverage margin of at least 39.4 MHz at the predicted code at every
       condition, the least at ss_hot, 1.08 V with code 7 and x = 0.255. The
       highest frequency asked of the loop is at most 0.834 of the ring's
       reach at 1.08 V, at ss_hot. The cover bench and the Monte Carlo row
       are not built yet.
   * - R20 A reference fed by IR alone costs half a milliampere
     - high
     - In lock the SC current reaches 13 to 14 uA while IR is 5.3 to 10 uA,
       so a reference fed by IR alone needs IR scaled by 20 and the trim
       mirror would carry about 0.5 mA at code 0.
     - VRN is VSS. VRP is driven by a flipped voltage follower whose output
       device has five times the fingers of the replica, an lvt diode over
       RR, and is fed with five times IR, so its gate-source voltage cancels
       the replica's at every code. A shunt device absorbs the SC current.
     - In the reference study VRP moves by at most 0.82% under 16 uA
       (Reference, section 4), and the follower settles without ringing
       (Reference, section 9). At tt, 1.2 V the cell draws 44.5 uA at code 7
       to 69.3 uA at code 0 with IREF, which the study now counts in the
       reference's supply as the converter study does (Reference, section 5).
       The trim law of IR is met at every code and condition, with a worst
       error of +0.84% at ff_hot, 1.2 V, code 7, and the range of VRP falls
       short of 15/8 by at most 1.27% (Reference, section 2).
   * - R21 The bottom of the band lies below the ring's floor at the fast
       corners
     - high
     - At x = 0.30 the bottom of the band falls to about 302 MHz at ff_hot,
       below the ring's 310 MHz at IMIN = 16 uA, so the loop would rest on
       its floor there.
     - A band bound at every corner at 1.2 V and 1.08 V, and IMIN lowered.
       IMIN is 4.5 uA, 1.64 times the highest start current, 2.75 uA at
       ss, -40 C, 1.08 V, since the re-sizing of section 7.
     - ``make sizing`` (band bound table) judges both ratios at all fourteen
       conditions at the code predicted from the measured VRP. All are met.
       The bottom ratio is largest at ff_hot, 1.2 V, code 1, where f(IMIN) of
       241.8 MHz is 0.732 of the band bottom of 330.2 MHz, against 0.95. The
       sweep at ff_hot and ff_cold is not built yet.
   * - R22 A cover bench that starts at code 0 picks the wrong code at the
       slow corners
     - high
     - Ends measured at code 0 are clipped by the floor at the slow
       corners, so a linear law read from them gives too high a centre and
       too low a code.
     - The cover bench starts at the code that the sizing script predicts
       and steps the code by one when an end is clipped.
     - Not built yet. ``make sizing`` prints the code predicted from the
       measured VRP at every condition, 7 at ss_hot, 6 at ss_cold, 3 at tt,
       0 at ff_cold and 1 at ff_hot, at both supplies.
   * - R23 The loop-gain bound left out the converter's gain
     - medium
     - 2 Cf (VRP - VRN)/CI spreads by about 1.40 over the best codes and
       lines up with the ends of df/dIS, so 2 to 1 on the control stage and
       the ring alone left 2.8 to 1 on the loop.
     - The bound of 2 to 1 holds the whole loop gain, at the best code of
       each corner and both band edges, and the crossover stays at or below
       a twelfth of the lowest ring frequency.
     - ``make sizing`` (loop gain table) from the control stage's DC sweeps
       (Control stage study, section 3), the ring study's df/dIS and the
       sizing's VRP - VRN, with Cf and CI as MIM plates at the same corner.
       The spread is 3.04, unmet, from ff, -40 C, 1.2 V at 550 MHz to ss,
       85 C, 1.08 V at 550 MHz. With CI of 1.5 pF the crossover runs from
       9.7 to 29.4 MHz, past a twelfth of the lowest band frequency at the
       formula's best code, 300.4 MHz at ff_hot, since the re-sizing of
       section 7. Section 5 gives the analysis.
   * - R24 The loop was to close before the buffer existed
     - medium
     - The ring's reach had 3.8% over the reach row without the buffer's
       load.
     - The buffer comes with the closed loop, and the ring study is run
       again with its load.
     - Not built yet. The converter study runs the ring with the real SC
       converter on its clock phases, which is the load that the ring study
       puts on them as bench devices.
   * - R25 The schematic ring had no junction capacitance
     - high
     - No netlist gave drain or source areas, so the simulator modelled no
       junction capacitance and every schematic figure of the ring ran fast.
       With areas of a single finger added by hand, the reach at ss, 85 C,
       1.08 V fell from 657 to 592 MHz at 110 uA, under the 633 MHz row.
     - The netlist writer gives every transistor line the areas and
       perimeters of its finger row. The ring study adds 12 fF of wiring to
       every stage output. The ring is re-sized to a reach of at least
       700 MHz at every 1.08 V corner: inverters of 4 and 8 um, starve
       devices and bias diodes of 12 and 24 um a finger, and a control range
       of 10 to 220 uA, since moved to 8 to 218 uA by R21 and to 4.5 to
       74.5 uA by R29.
     - The writer's areas of device M against Magic's extraction of
       alf_finger_n and alf_finger_p, which agree exactly, and the refusal of
       a transistor whose row is unknown, in the tests of ``make test``. The
       ring study (Ring study, sections 2 and 7), whose reach is 728.2 MHz at
       ss, 85 C, 1.08 V and 74.5 uA, the lowest of the 1.08 V corners,
       against the bound check's 700 MHz. The reach bench after extraction
       is not built yet.

The SC converter alf_sc has eight switches, nfet_01v8_lvt of 14 um by
0.35 um, four on each phase, and two MIM plates of 4.6 um, 45.1 fF at tt.
Their headroom at ss, -40 C, 1.08 V, with the clock phases at VDD, is listed
in the following table. The levels are those of ss_cold with code 6, VRP from
the trim table of the reference study (Reference, section 2) and the half
period from the converter study's top run (Converter study, section 4). The
on-resistance is the characterised 8261 ohm um at 0.3 V scaled to 14 um.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Node
     - Level
     - Gate drive
     - Note
   * - XA, XB
     - 0.30 V
     - 0.78 V
     - 590 ohm each, so two switches and Cf of 52.8 fF at the high MIM
       corner give 62 ps, 0.43 ns for 0.1%, against a half period of
       0.67 ns at IMIN + IT, where the ring runs at 743 MHz
   * - VRP
     - 0.198 V
     - 0.88 V
     - the reference at code 6, 197.9 mV, held at its law IR x RR there,
       where the PMOS mirror has the least room
   * - VRN
     - 0 V
     - 1.08 V
     - VSS

The OTA's headroom at ss, -40 C, 1.08 V is listed in the following table,
from the OTA study's gain bench at tt's envelope common mode and Vod close to
0 V (OTA, CMFB and input network study, section 7). The plan's budget of
section 7.1 stands beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 36 38

   * - Node or path
     - Measured
     - Plan's budget
   * - XA, XB
     - 0.288 V with 2.3 uA drawn by the converter stand-in
     - 0.30 V
   * - ICM sinks and IF sink
     - Vds 0.288 V, at least 0.154 V over Vdsat
     - 0.30 V, saturation at 0.15 V
   * - PMOS input pair, 80/0.5 um a side, n-well on its source
     - Vsg 0.610 V at 12.7 uA a side, common source 0.899 V
     - Vsg 0.59 V at 5 uA, common source 0.89 V
   * - Input pair's tail
     - Vsd 0.181 V, 0.089 V over Vdsat
     - 0.19 V
   * - Folding node and sinks
     - 0.214 V, 0.113 V over Vdsat
     - 0.24 V in the fifth feasibility run
   * - VOP, VON common mode
     - 0.830 V, loads keep at least 0.152 V over Vdsat
     - about 0.9 V, loads keep 0.18 V
   * - NMOS control pair's tail
     - 0.221 V, 0.145 V over Vdsat
     - 0.25 V
   * - Follower outputs
     - VCMSENSE 0.800 V, VCMREF 0.796 V
     - 0.77 V
   * - NMOS CMFB error pair's tail
     - 0.197 V, 0.095 V over Vdsat
     - 0.17 V

5 Findings of the sizing runs
=============================

The sizing script and the ring study of this project found the points in the
following table. Each gives the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Point
     - Finding
     - State
   * - Trim range against the R and C corners
     - ``make sizing`` took the centre frequency as 1/(RR Cf) from the
       characterised sheet resistance and MIM capacitance. At ss_hot RR is
       1.177 and Cf 1.156 times nominal, and at ff_cold 0.828 and 0.856
       times, so the centre spread by 1.92 to 1 while the trim range was 1.61
       to 1. At ss_hot code 7 left the centre at 445 MHz, and with x = 0.221
       f(ENV min) reached only 543 MHz against 550 MHz. The plan expected a
       spread of about 1.3 each way.
     - Closed in the sizing by R19. The trim has a base of 8 units and a
       range of 1.875, and x is 0.30 at tt. ``make sizing`` gives a margin
       of at least 39.4 MHz at the code predicted from the measured VRP at
       every condition, the least at ss_hot, 1.08 V, code 7. The reference
       cell's own errors are followed in the row on the trim mirror's
       output leg.
   * - Keeper pair at the tile's smallest size
     - The keeper tile holds at least four fingers of 0.42 um a side.
       Exploratory schematic runs, which the project does not keep, showed a
       pair that size tied to the rails holding the ring latched well above
       the start currents of the feasibility ring, and a PMOS pair beside it
       lowering the top of the ring's range.
     - The ring uses one NMOS keeper pair with its sources on the starved
       NMOS node of its stage. The ring study with junction areas and the
       held bias copy (Ring study, section 2) finds start currents of 1.0 to
       2.75 uA at every condition, and its keeper table (section 4) runs the
       longer and wider candidates of R31.
   * - Clock phases at the top of the range
     - Exploratory schematic runs, which the project does not keep, showed
       phases taken from single-ended inverters on one ring half with
       unequal widths near 1 GHz, and a non-overlap latch whose feedback ran
       through the driver chain failing to close within half a period.
     - The input inverters are latched so that they switch at the
       differential crossing, and the NAND latch takes its feedback before
       the driver chains. The ring study records the least and largest gap
       at every condition, and the least current at which the phases fail.
       A test of ``make test`` fails when that current lies within the
       control range at any condition.
   * - Driver chains at ss, 85 C, 1.08 V
     - With the ring re-sized for R25, exploratory runs, which the project
       does not keep, showed the phases failing near 720 MHz at ss, 85 C,
       1.08 V. Each inverter of the chain rose more slowly than it fell, so
       a high pulse shrank along the chain, and the phases no longer swung
       to the rails.
     - The NAND latch is 6/6 um, and the buffer, predriver and driver have
       three times as much PMOS as NMOS width. The ring study (Ring study,
       section 2) finds the phases failing at 240 uA, the top of its grid, at
       tt_hot, ss_hot and ff_hot at 1.08 V, and no failure up to 240 uA at
       the other conditions. That current is more than three times IMIN + IT,
       74.5 uA.
   * - Reach at the slow 1.08 V corners
     - With junctions and 12 fF of wiring on every stage output, and since
       the re-sizing of section 7, the slowest 1.08 V corner at the top of
       the range is ss, 85 C, where the ring reaches 728.2 MHz at IMIN + IT
       = 74.5 uA, and ss, -40 C reaches 742.2 MHz there (Ring study,
       sections 6 and 7). Both need about 59 uA for 700 MHz. The control
       stage reaches only 70.1 uA at ss, -40 C, 1.08 V, because its floor
       and tail copy the bias current at other drain voltages, and the ring
       gives 731.9 MHz there (Control stage study, section 2). The curve at
       ss, -40 C has bent over by 550 MHz, and its slope there, 8.16
       MHz/uA, sets the df/dIS spread of 3.33.
     - Met, with 4.0% over the reach limit of the sizing at the lowest
       corner. IT = 70 uA is spent by the control stage in every state of
       the loop.
   * - Source node area in Magic's extraction
     - Magic's extraction of alf_finger_n at W 1.5, L 0.5, NF 6 writes the
       whole source node on one dummy terminal besides the shares of the
       other fingers, 4.41 um2 in all against 2.52 um2 drawn. signoff
       simulates that extraction, so a source node that moves, such as the
       starved node of an inverter pair, would carry some 75% more junction
       than drawn.
     - Open. The test case of ``make test`` that compares the source node
       is a listed miss. The drain and source of every device agree
       exactly.
   * - Supply current of the ring cell at 550 MHz
     - The ring study's runs at 550 MHz (Ring study, section 3) give the
       ring's share and the whole cell's supply current with the clock
       drivers under the switch load of four 14/0.35 um gates on each phase.
       At tt, 1.2 V the cell draws 805 uA, of which the ring takes 249 uA,
       against the plan's budget of 750 uA for the whole cell. A hand sum
       of C x VDD x f over every switched node and the two bias branches,
       a test of ``make test``, puts about 590 uA in the clock front and the
       drivers, of which the switch gates alone, 2 x 166 fF swung by 1.2 V
       at 550 MHz, take 219 uA. Before the re-sizing of section 7 the cell
       drew 880 uA.
     - Open. The clock front and the drivers, which the re-sizing left as
       they were, hold the cell over its budget. The current bench judges
       the whole block at every corner.
   * - Gate capacitance on node S
     - The PMOS bias diode and its copy, upper and lower devices, and the
       three PMOS starve devices put 864 um of 0.35 um gate on node S, about
       1.3 pF in saturation by the characterised 1.52 fF/um. The diode runs
       in weak inversion, where gm/Id is at most 1/(n UT), about 30 1/V. Since the
       starve ratio went to 4:1, IS at 400 MHz is about 12 uA at tt, so the
       diode's transconductance is at most 0.36 mS and the pole at node S
       lies at or below about 44 MHz, falling with IS. The lower devices
       leave the composite diode less transconductance than one device. This
       is a hand figure from about 1.3 pF of gate on S, not a run.
     - Open for the control stage, whose loop crossover runs from 9.7 to
       29.4 MHz in ``make sizing`` and must keep its phase margin with this
       pole, at or below about 44 MHz by the hand figure, at the bottom of
       the band.
   * - Loop gain with a square-law control pair
     - ``make sizing`` gives a loop gain spread of 3.04 with the control
       stage alf_control at the OTA's output common mode and CI of 1.5 pF,
       from 29.4 MHz of crossover at ff, -40 C, 1.2 V and 550 MHz to
       9.7 MHz at ss, 85 C, 1.08 V and 550 MHz, since the re-sizing of
       section 7. The two ends need nearly the same IS, 19.3 and 25.1 uA, so
       no gain that rises with IS alone can close them. At 550 MHz and
       1.08 V the ring's df/dIS is 15.8 MHz/uA at ff, -40 C against
       8.5 MHz/uA at ss, 85 C, the pair's gain is 1.18 times higher at
       ff, -40 C, and 2 Cf (VRP - VRN)/CI is 1.25 times higher there,
       because VRP - VRN goes as 1/Cf at the best code while Cf/CI stays
       fixed. Before that re-sizing the spread was 2.98 and the crossover
       ran from 8.1 to 24.1 MHz. A gain law of
       (IS - IMIN)^a with no temperature term, fitted by hand to the
       control study's figures at a common mode of 0.9 V, before the OTA
       set it, reached 2.32 at best, at a = 0.75. Exploratory
       sweeps of pair sizes and of a source-degenerated pair, which the
       project does not keep, gave 3.0 to 3.7.
     - Open. It stands in ``pfm:spec:loop_phase_margin*`` and in the sizing
       row of ``signoff/pending``. A gain that tracks the capacitor corner,
       such as the pair's current scaled with the trim code, or one that
       rises with temperature, would be needed, and either changes the
       plan. CI of 1.5 pF a side, against the plan's 0.25 pF, costs about
       1500 um2 of MIM and no longer holds the largest crossover at a
       twelfth of the lowest band frequency. A pair of four fingers of
       4/0.5 um brought it to 24.4 MHz in a control study that the project
       does not keep, but its smaller gates raised the CMFB's unity gain,
       and the OTA study of that pair, also not kept, gave 41 degrees of
       CMFB margin at tt_cold, 1.2 V. The pair therefore keeps its size, and
       CI is left to the block's phase budget, which takes the integrator's
       response with the hold capacitors in place.
   * - Plate junctions of the SC switches
     - The converter study (Converter study, section 2) measured the SC
       current at tt at 1.040 and 1.042 times 2 f Cf (VRP - VRN) at 400 and
       550 MHz with the first reference, with Cf as drawn. The plates carry
       the drain junctions of two 14 um switches each, Cp of 3.85 fF by the
       characterised 0.1375 fF/um, and the plate that leaves VRP for XA and
       the one that leaves VRN for XB move them by VRP between them. That
       adds Cp x VRP/2 to each transfer, 4.3% by hand.
     - The sizing takes Cf + Cp/2 as the converter's capacitance, so Cf is
       45.19 fF. With the rebuilt reference the study gives 1.0383 and 1.0391
       times the drawn figure, and 0.9958 and 0.9966 times that law, so it
       meets the law within 0.42% (Converter study, section 2). The
       comparison with Cf as drawn is a listed miss of ``make test``.
   * - Settling at the top of the control range
     - The converter study (Converter study, sections 4 and 5) compares the
       charge per transfer at IMIN + IT with a slow clock at IMIN. With the
       control range of 4.5 to 74.5 uA, the top at ss, -40 C, 1.08 V runs at
       743 MHz and carried 0.07% more with the first reference, within the
       0.1% bound, and the top at ff, -40 C, 1.2 V runs at 1131 MHz and
       carried 0.47% less, past it. With the reference rebuilt by R27 and
       R38 they carry 0.14% and 0.62% less, both past the bound. The first
       reference ran about 9% low at ss, -40 C, 1.08 V, and the rebuilt one
       gives VRP at its law, 197.9 mV at code 6, so the switches have less
       gate drive. In runs that the project does not keep, the same pair at
       code 7, where VRP is 184 mV, gave 0.04%, while a decoupling capacitor
       of 3 pF, a feed of 40 fingers or a shunt of one finger left code 6
       between 0.14% and 0.16%. Across the control range at ff, -40 C the
       charge over VRP - VRN rises by 0.26%, from 39.152 fF at 184 MHz to
       39.254 fF at 729 MHz, as a DC current of some tens of nA in the
       summing nodes would make it (Converter study, section 5). It falls by
       1.2% from 729 to 1245 MHz, where the clock phases are still rising
       when they fall. At the top, at ff, -40 C, 1.2 V, the charge falls by
       only 0.62% against the slow clock (Converter study, section 4), so the
       loop keeps its sign there. Before the re-sizing of section 7 the top
       ran at 1108 MHz and both bounds were unmet. A run at ff, -40 C, 1.2 V
       and 1108 MHz, which the project does not keep, showed the two plates
       within 0.1 mV of each other at the end of the transfer, and 0.9 mV
       over VRP at the end of the charge, where the phase was still rising.
     - Open at both corners, where the bound is unmet in ``make sizing``
       and stands in the sizing row of ``signoff/pending``. The slow clock
       at IMIN mixes the DC current into the comparison, and a bench that
       takes it out from two slow clocks would judge the settling alone.
   * - Trim mirror's output leg and the PMOS mirror of the reference
     - The output leg of alf_mirror_n sank IR from the PMOS diode, whose
       drain voltage lay above the trim diode's and moved away from it as the
       code rose. The reference study of the first cell gave IR 2.4% high at
       code 0 and 5.0% high at code 7 at tt, against a tolerance of 2%, and a
       range IR(0)/IR(7) 2.4% short of 15/8 at ss_hot and 2.5% at ff_cold.
       The PMOS mirror's replica feed saw less source-drain voltage than its
       diode, so the range of VRP fell short by up to 6.9%. A native cascode
       on the output leg, with its gate on the trim diode, brought IR within
       1.4% at tt in the reference study of that earlier netlist, whose
       output the project does not keep. A fresh review of it, working by
       hand and by runs of its own that the project does not keep, found it
       in triode at ss, -40 C, 1.08 V and at tt, and the plan keeps native
       devices to the CMFB. The same review put lvt cascodes of 1/0.5 um on
       the diode and output legs, with their gates on a 0.42/4 um diode fed
       1.25 uA, and kept IR within -0.3 to +1.4% at every corner that it ran.
     - Closed by R27 of section 7. Every leg of the trim mirror and of the
       PMOS mirror now stands under a cascode of equal density, and the
       reference study gives IR within +0.84% and the replica current
       within +1.44% at every code and condition (Reference, section 2).
       The trim law tests of ``make test`` pass at tt, 1.2 V and at
       ss_cold, 1.08 V and ff_hot, 1.2 V.
   * - Start-up of the reference
     - Only IR pulls the gates of the PMOS mirror down at power-up. With
       fingers of 8/3 um, about 10 pF of gate, VRP stayed near 0 V for
       240 ns after VDD at tt, in a run that the project does not keep, and
       the review of the native cascode, in runs of its own, found 0.45 us
       to 98% at tt and 0.61 us at ss, -40 C.
     - Open. The mirrors sized for matching by R38 hold about 4500 um2 of
       gate against about 600 um2 before. A start-up kick pulls the trim
       mirror's gate up until a copy of the PMOS mirror conducts, and the
       reference study's power-up transient (Reference, section 8) gives
       VRP within 1% of its DC value 614 and 606 ns after VDD reaches 90%
       at tt, 1.2 V, and 584 and 840 ns at ss_cold, 1.08 V, at codes 0 and
       7, against about 160 ns for the first cell in a run that the
       project does not keep. The slow parts are the PMOS gate node, which
       IR discharges, and the replica's gate, which the quarter of IR in
       the follower's share charges. The startup row of the block allows
       500 ns from VDD to the frequency within 2%, so the reference needs a
       faster start-up before the startup bench can pass. In runs that the
       project does not keep, a kick that also charges the replica's gate
       through an inverter on the feed node latched at ss_cold, 1.08 V, and
       a source follower from the feed node into the replica's gate cut the
       worst case at ss_cold, 1.08 V only from 840 to 728 ns.
   * - Supply current at 550 MHz
     - Before the re-sizing of section 7 the converter study (Converter
       study, section 6) gave 891 uA for the ring with its clock drivers,
       164 uA for the control stage, 62 uA for the reference, 138 uA for the
       OTA and CMFB and 31 uA for the input network at tt, 1.2 V, 1287 uA
       before the buffer and the bias mirrors.
     - Open against the target of 1.2 mA. The re-sizing brings the ring
       cell to 817 uA and the control stage to 61 uA, the rebuilt reference
       draws 55 uA, and the study's table now holds hand lines for the
       buffer and the bias mirrors. The total is 1203 uA at tt, 1.2 V and
       1075 uA at ss, 85 C, 1.08 V, which R32
       of section 7 follows. The current bench judges the whole block at
       every corner against the 1.5 mA row.
   * - Range of the CMFB
     - A diode-loaded error pair in weak inversion moves its output current
       by at most about dV/(n Ut) of its value. The PMOS output loads carry
       5 uA, the difference of the folding sink and the input device's share
       of the tail, and that difference moves by up to about 45% between
       corners, because the tail and the loads see 0.18 to 0.67 V where
       their diode sees 0.75 V. In exploratory runs that the project does
       not keep, a CMFB on the loads left 20 to 50 mV of common-mode error,
       and a CMFB on the whole 20 uA of each sink met the error but crossed
       near 100 MHz with under 10 degrees of margin.
     - The loads are fixed on the tail's bias, and the CMFB drives half of
       each folding sink, 10 of 20 uA. The OTA study gives a common-mode
       error of at most 9.95 mV, at ff, -40 C, 1.08 V, and a CMFB phase
       margin of at least 62.7 degrees, at ff, -40 C, 1.2 V, over the
       fourteen conditions (OTA, CMFB and input network study,
       sections 4 and 5).
   * - Right-half-plane zero of the Miller integrator
     - With CI from each summing node to its output, the current that CI
       feeds forward into the output puts a zero at gm/(2 pi CI) in the
       right half plane. At tt the input pair's gm of 0.23 mS puts it near
       25 MHz, inside the plan's crossover window of 12 to 25 MHz. The OTA
       study's bare bench gives a lag beyond 1/(s CI) of 25 to 38 degrees at
       12 MHz and 49 to 65 degrees at 25 MHz over the fourteen conditions.
     - A segment of the Rin tile, 8 kohm at tt and about twice 1/gm, runs in
       series with each CI and moves the zero into the left half plane at
       every corner. The integrator then leads 1/(s CI) by 0.94 to
       35.3 degrees at 25 MHz, least at ff, 85 C, 1.08 V (OTA, CMFB and input
       network study, section 3). The CMFB bench holds the same series
       resistor, and 200 fF across each averaging resistor of the CMFB keeps
       its margin. The loop margin is judged by the probe bench of the block,
       not built yet.

6 Review of the OTA and CMFB arrangement
=========================================

The arrangement of the OTA and CMFB departs from the plan in two points. The
CMFB drives half of each folding sink instead of the output loads, and the
reference VCMIN is a copy of the control pair's gate-source voltage stacked
on a drop across a Rin tile. A fresh reviewer was given the plan, the issue
and these cells, and worked cases at ss, -40 C, 1.08 V, ss, 85 C, 1.08 V,
ff, 85 C, 1.2 V and ff, -40 C, 1.2 V in ngspice runs of its own, which the
project does not keep. Its main-loop cases used a behavioural stand-in for
the ring and converter, built from the ring study's f(I) table, with the
half-period delay added by hand. Its findings and their state are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 8 34 40

   * - Finding
     - Severity
     - Failing case
     - State
   * - Miller integrator zero takes the loop's margin
     - high
     - Against an ideal 1/(s CI), the integrator lagged by 20 to 29
       degrees at 8 MHz and 53 to 67 degrees at 25 MHz, worst at
       ss, 85 C, 1.08 V. At ff, -40 C, 1.2 V the stand-in loop crossed at
       26.8 MHz with 31.7 degrees of margin after the half-period delay and
       a gain margin of 3.3 dB, and a 0.05 V envelope step overshot by 86%.
     - Fixed by a segment of the Rin tile in series with each CI, as the
       reviewer proposed, with 200 fF across each CMFB averaging resistor.
       In the reviewer's runs the loop then had 104 to 108 degrees of margin
       and the step settled without overshoot. The OTA study gives the
       integrator's lead and the CMFB margin with the resistor in place.
   * - Control stage tail under 50 mV of room
     - medium
     - VCMIN held the outputs at 0.70 to 0.83 V, not near 0.9 V. At
       ff, 85 C, 1.2 V the control stage's tail had 29 mV over its Vdsat at
       Vod = 0, and at ss, 85 C, 1.08 V the OTA loads had 72 mV and the
       control tail 62 mV, so the window is a few tens of mV either way.
       The OTA study's operating points left out the control stage, and the
       control study ran at 0.9 V.
     - The control stage's tail fingers are 8 um wide instead of 4 um, the
       control study runs at the OTA's output common mode of each condition
       from the OTA study, and the operating points hold the control stage.
       The least room over the fourteen conditions is 84 mV, on the input
       network's IF sink at ss, 85 C, 1.08 V (OTA, CMFB and input network
       study, section 7). The control tail has 111 mV at ff, 85 C, 1.08 V,
       its least over the fourteen conditions (Control stage study,
       section 2), and the loads keep 142 mV at ss, 85 C, 1.08 V. The
       reviewer's other fixes, a replica at the control pair's 13.1 uA a
       finger and a drop that tracks the tail's Vdsat, were not taken,
       because they raise the outputs at ss, 85 C, 1.08 V where the loads
       have the least room.
   * - Cascode bias source short of room
     - low
     - At ss, 85 C, 1.08 V the PMOS source of the cascode bias had 23 mV
       over its Vdsat, with VCASN at 0.925 V.
     - The cascode bias diode is 0.8 um wide and the cascodes have four
       fingers of 4/0.5 um, which lowers VCASN and keeps the folding node.
       The source keeps 137 mV there. The folding sinks keep 111 mV at tt,
       -40 C, 1.08 V, the least room of any device there, and 113 mV at ss,
       -40 C, 1.08 V (OTA, CMFB and input network study, section 7).
   * - Plan wording
     - low
     - The plan's tail room of R11 is not defined. The native followers sit
       0.22 V above their gates at ff, 85 C rather than near 0 V below them.
       With the CMFB crossed, an operating point puts both outputs at VDD
       and a VDD ramp puts them near VSS, so the ring would rest on IMIN or
       near the middle of its range, not on IMIN + IT as the plan's section
       8.4 predicts for cmfb_crossed_duty.
     - R11's tail room is read as the node voltage, and the study gives the
       room over Vdsat beside it. The crossed fault's two outcomes go to the
       analysis of the cmfb_crossed_duty entry, which comes with the closed
       loop. The test of ``make test`` with the CMFB crossed on the cell
       gives about -650 mV of error at tt.

The reviewer also ran these cases, which passed: the common-mode error at
envelope differences of -0.2, 0 and 0.2 V at all four corners and tt, at
most 7.8 mV, and under 20 mV out to a Vod of 0.39 to 0.46 V; the CMFB margin
at a Vod of -0.25, 0 and 0.1 V, 53 to 64 degrees; power-up from a 1 us VDD
ramp at both envelope ends at three of the corners, which locked within 0.7
to 1.5 us; the envelope absent at 0 V, with the ring running and the loop
locking once the envelope arrived; outputs started at either rail or split,
which recovered within 0.5 us with no dead or latched state; and the input
pair's n-well on its source, which gives 31 mV more room to the tail at
ss, -40 C, 1.08 V. Four of its start-up transients at ff, -40 C, 1.2 V and
ss, 85 C, 1.08 V stalled in its behavioural ring and were stopped, so those
cases are not covered. The passing cases were run before the series
resistor, the bypass capacitors and the wider control tail went in.

7 Findings of the closed loops of the project's cells
======================================================

Two closed loops of the project's own cells and a split of the ring cell's
supply current were run for the plan's review and gave it findings R26 to
R40. These runs were written apart from the project, which does not keep
them, and the figures of the failing-case column rest on them alone. This
section follows the five findings that the re-sizing of the ring and the
control stage answers, and the two that the rebuilt reference and input
network answer. The others come with the block and its benches. The figures
of the state column are those of the ring, control stage, OTA, converter and
reference studies run on the new sizes (Ring study, sections 2 to 4 and 7,
Control stage study, sections 2 and 4, Converter study, sections 4 and 6,
Reference, sections 2, 3, 5 and 7), of ``make sizing`` and of the tests of
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - State
   * - R27 VRP follows IR x RR only to about 10% over the corners
     - high
     - The first reference study's own table gave the replica current 17.1%
       low at ss_cold, 1.08 V and code 0, and 11.8% low there at code 3, and
       IR 10.4% high at ff_hot, 1.2 V and code 7, because the PMOS
       diode and its copies, and the trim diode and its output leg, sat at
       different drain voltages. In a closed loop of the project's cells
       VRP ran 5% high at ss_hot and code 7, the top code, so the frequency
       ran 5% low with no code left.
     - IR and the replica current within 2% of IBIAS x 8/(8 + code) at
       every code and condition, with every mirror output at its diode's
       drain voltage, and the codes of the sizing report taken from the
       measured VRP.
     - Done. Every trim leg, the reference leg included, stands under a
       cascode of one finger a unit, whose gates sit on IREF above a bias
       resistor of three Rin segments, so the lower devices share one drain
       voltage whatever the code. The tile alf_mirror_n brings the
       reference leg's drain out for it. Each PMOS device is a lower device
       under a cascode of its own gate. Six of the eight fingers that copy
       IR into RR feed RR's top, and two feed the replica device that stands
       on it, so the pair squeezed at ss_cold, 1.08 V carries a quarter of
       IR. The reference study gives IR within +0.84% and the replica
       current within +1.44% at every code and condition, worst at ff_hot,
       1.2 V, code 7, and the range IR(0)/IR(7) within 0.1% of 15/8. At
       ss_cold, 1.08 V and code 0 the cascode of the replica's pair keeps
       6 mV over its saturation voltage and the trim mirror's output cascode
       16 mV (Reference, section 3). ``make sizing`` predicts each
       condition's code from the study's VRP and gives a least coverage
       margin of 39.4 MHz at ss_hot, 1.08 V, code 7, against 44.4 MHz from
       the formula. The cover bench, which would show the lock, is not
       built yet.
   * - R38 VRP spreads by 5% over mismatch even with mult set
     - high
     - With mult set, VRP at tt and code 3 spread with a sigma of about
       5.1% over eight seeds, against a coverage margin of about 8% at ss,
       1.08 V. The trim mirror ran its 1/0.5 um fingers at about 0.23 uA
       each, in weak inversion.
     - A mismatch budget in the sizing report holding the sigma of fc at or
       below a third of the least coverage margin at ss, 1.08 V, mirrors
       sized for matching, and a fixed-seed mismatch set in the reference
       study.
     - Done. The reference study runs sixteen seeds at tt, 1.2 V and at
       ss_hot, 1.08 V with the kit's mismatch sections. The sigma of VRP is
       1.37% at tt and 1.16% at ss_hot, 1.08 V, at its worst code, against
       2%. The samples of VRP lie 0.87 to 1.05 times a hand figure from the
       kit's matching constants and the operating points (Reference,
       section 7), which a test of ``make test`` holds within a factor of
       1.5. The input network's IF spreads by 0.95% and 0.86% against 1%,
       with its devices in strong inversion at long lengths. The trim mirror
       stays in weak inversion, because 10 uA over 92 fingers of one row
       leaves no room for long fingers, and its fingers grew to 24/0.5 um
       instead. ``make sizing`` gives a sigma of fc of 1.37%, 6.65 MHz, at
       ss_hot, 1.08 V, code 7, against 13.1 MHz, a third of the 39.4 MHz
       margin. The bias mirrors that feed IREF and IB are not drawn yet, and
       their spread is not in the budget. The area and the slower power-up
       that the matching costs are followed in section 5, and so is the
       converter's settle error at ss, -40 C, 1.08 V, which the accurate VRP
       there raises.
   * - R29 The ring cell spends its current in keepers, bias copies and
       drivers
     - medium
     - At tt and 550 MHz, under the real converter, the ring cell drew
       891 uA. The stages took 207 uA, the bias diode and its copy 117 uA,
       the clock front 153 uA and the predriver and driver 349 uA. The copy
       carried 68 uA for IS of 48.5 uA, because its drain sat 0.3 V away
       from the diode's.
     - Starve devices of four times the bias diode's fingers, so that IS and
       IT fall, a bias copy that holds its drain at the diode's drain
       voltage, and keepers no larger than the start and floor bounds allow.
     - Each starve device has four times the fingers of the diode. The
       diode and its copy are each an upper device and a lower device of
       twice its fingers in series, all gates on S, so the lower devices
       hold both upper drains at one voltage. The NMOS diode now carries
       1.11 times IS at tt and 550 MHz, and 0.94 to 1.66 times IS over all
       conditions at 550 MHz and at IMIN, where a plain copy gave 0.8 to
       5 times in runs that the project does not keep. IS for 550 MHz at tt
       is 19.3 uA, IMIN 4.5 uA and IT 70 uA, against 48.5, 8 and 210 uA
       before. The cell draws 805 uA at tt and 550 MHz, and the clock front
       and the drivers, which were not re-sized, hold it over its 750 uA
       budget.
   * - R31 Keepers of one finger raise the floor past every bound of IMIN
     - high
     - With one finger a side and the 4:1 ratio, the floor at ff, 85 C,
       1.2 V was 443 MHz at 4 uA, and the ring needed 2.6 uA to start at
       ss, -40 C, 1.08 V, so no IMIN met the start bound and both floor
       bounds.
     - The keepers are sized against the start bound at ss, -40 C, 1.08 V
       and the floor bounds at ff, 85 C, 1.2 V together, and no larger.
     - The keeper tile draws ABBA pairs of at least two units, four fingers
       of 0.42 um a side, so one and two fingers cannot be drawn. The ring
       study's keeper table runs that size beside longer fingers of 0.5
       and 0.7 um and a pair of four units. The tile's smallest size has the
       lowest start current, 2.75 uA, a floor of 209.5 MHz at 1.3 times
       that current, 700 MHz at 59.6 uA at the slower of the two slow
       corners and 806 uA of cell current at 550 MHz. The longer keepers
       start later, run faster at the floor and need more current for the
       reach, and the pair of four units needs 179 uA for the reach and
       880 uA at 550 MHz. With the held copy the floor at ff, 85 C, 1.2 V is
       241.8 MHz at IMIN = 4.5 uA, under 340 MHz and 0.732 of the band bottom
       of 330.2 MHz at code 1 in ``make sizing``, and IMIN is 1.64 times the
       start current, or 1.43 times with the 3.92 uA that the floor device
       carries at ss, -40 C, 1.08 V.
   * - R32 The listed levers do not reach the supply target
     - medium
     - With one-finger keepers, the 4:1 ratio and IT halved, the parts
       summed about 1059 uA at tt before the buffer, whose rated load alone
       takes 66 uA, and the bias mirrors.
     - A target of 1.2 mA on schematic at every corner, IT cut to the reach
       bound, and lines of their own for the buffer and the bias mirrors.
     - Open. The converter study's supply table gives 1203 uA at tt, 1.2 V
       and 1075 uA at ss, 85 C, 1.08 V, 3 uA over the target at tt. The
       ring cell with its clock drivers and switches, 817 uA against a
       budget of 750 uA, exceeds its budget, and the input network exceeds
       its own by 1 uA. The rebuilt reference draws 55 uA there against its
       60 uA. The buffer line, 91 uA, and
       the bias-mirror line, 10 uA, are hand figures until those cells are
       drawn. The lever left is the clock front and its drivers.
   * - R33 The order of work re-sized the ring after its lock points and
       states were stored
     - medium
     - The supply step came after the locked block, so its changes to the
       keepers, the starve ratio, IT and IMIN would have left the band bound
       from lock points, the stored states, the faults and the probe bench
       stale.
     - The ring and the control stage are re-sized first, and the block is
       locked after.
     - Done in that order. The ring, control stage, OTA and converter studies
       were run again on the new sizes, and no lock point or stored state
       exists yet.
   * - R37 The schematic netlists overstate mismatch by the square root of m
     - high
     - The kit's transistor models divide their mismatch by
       sqrt(l x w x mult) and ignore m, and the netlists gave m alone, so a
       line of 32 fingers varied as one finger.
     - The netlist writer gives every transistor line that carries m a mult
       of the same value. netgen drops mult before it compares.
     - Done. Over seeds 1 to 8 at tt_mm, alf_finger_n at 1/0.5 um and 32
       fingers spreads by 0.134 uA as one line with m and mult, 0.095 uA
       as the 32 fingers of its extracted tile and 0.490 uA with m alone,
       in a test of ``make test`` that judges the first two within a factor
       of 1.5. MIM lines with m, the reference's four decoupling plates, are
       not transistor lines and carry no mult yet, so their spread is
       overstated. Nothing in the loop reads that capacitor's mismatch.
