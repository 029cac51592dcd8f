.. =============================================================================
.. design_review.rst    review findings, their fixes and covering tests
.. =============================================================================

Design Review Table
===================

1. Findings on the Architecture
-------------------------------

Design Review of the Architecture, section 2, gives findings R1 to R11 on the
architecture of the library, made before any design work. The table
below lists each finding with its failing case, its severity, the fix that the
architecture carries and the test or run that covers it. Where the covering
test belongs to a part that is not built yet, the row names the rows of
signoff/pending that keep it open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 22 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - A generated .mag with only diffusion, poly, contacts, li and met1 gives
       a GDS without nwell, and the pfet is lost in extraction. Implants grown
       by Magic stop short of the cell edge and break nsdm.1 and psdm.1 beside
       an hs cell. No areaid.sc is written.
     - Blocks every cell.
     - The layout generator draws nwell from the row template and writes the
       properties MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_STDCELL
       (architecture section 4).
     - tests/test_gds_layers.py checks nwell, nsdm, psdm and areaid.sc in the
       GDS that Magic writes against template/hs_row.toml, and a layout
       without the MASKHINTS properties must fail it. signoff's drc, lvs and
       abutment checks run on si_clkbuf_4 and si_dlxtp_1.
     - si_clkbuf_4 and si_dlxtp_1 pass the layer test and signoff's drc,
       abutment, lvs, pex, lef and original checks.
   * - R2
     - The hs timing tables and ngspice disagree on the carry chain by about
       the whole detection window at tt, and there is no hs Liberty at ss.
       Block periods taken from OpenSTA can put late data after the window,
       where no error is raised.
     - Breaks the central proof.
     - Periods are found in ngspice from one long-period run on the extracted
       block, and the block rows are set at the typical corner (sections 8
       and 10).
     - The late-data bench, which also asserts that the carry-end register
       stored the old value in the late run.
     - Block not built yet. Pending as release:bench:late_data_error,
       sidelatch:spec:late_data_sets_error and
       sidelatch:spec:on_time_data_leaves_error_clear.
   * - R3
     - With the setup of si_canary_1 taken from its main flip-flop, data at
       that setup is stored by the main flip-flop and missed by the canary,
       which raises ERR in a legal operation.
     - Breaks a cell and the proof.
     - The setup of the cell is that of the canary path (main setup plus Td),
       and the band Td is the warning window (section 3.5).
     - signoff's arcs at setup and 30% short of it, and the window bench on
       si_canary_1.
     - Cell not built yet. Pending as release:cell:si_canary_1,
       release:study:detection_window and sidelatch:arcs:\*/run.
   * - R4
     - The first budget, scaled to two cores, runs CI well past 60 minutes,
       with characterisation the largest part.
     - Every landing fails.
     - The budget is set for two cores, with a 5 ps step, one model load per
       session, rise and fall constraint edges in one transient, bracketed
       searches and one run of the block bench (section 12).
     - The measured stage times of each issue, and a CI run under two cores
       before the block lands.
     - .ci/run prints the number of cores it runs on and the time of each
       stage on every run, in its own log. A run under two cores
       (taskset -c 0,1 bash .ci/run) is made only by the session that
       lands a change, and its stage times are given in that landing's
       closing note. No file of the project records stage times.
       Characterisation and the block, the largest stages, are not built
       yet.
   * - R5
     - The setup time of the latch grows with the load on Q, and the
       constraint tables have no load axis, so static timing shows slack on
       data that the latch loses.
     - Silent timing failure.
     - Constraints were to be characterised at the largest table load. R12
       replaced that fix: the setup, hold and GATE width tables carry the
       load on Q as an axis, and max_capacitance on Q is the load rule's
       (sections 3.2 and 6).
     - The tests and runs of R12 and R13, and the setup-against-load
       study.
     - si_dlxtp_1 is covered as R12 and R13 say. The study is not run yet:
       pending as release:study:latch_sizing, whose row names the
       setup-against-load sweep.
   * - R6
     - The error network of three OR levels is slower than the data path
       that it reports on.
     - Breaks the proof.
     - The error network is pipelined. Groups of four are OR-ed and
       registered at the next edge before si_erracc_1 (section 10).
     - OpenSTA on the routed block reports the error-network paths, and the
       late-data bench.
     - Block not built yet. Pending as sidelatch:routed and
       release:bench:late_data_error.
   * - R7
     - A pulsed window after the rising edge ends before the data of a latch
       that closes at the falling edge arrives, so si_tdet_1 never covers
       the latch stage.
     - A cell without a use.
     - The window is the whole high phase, ERR is held through the low
       phase, and the hold of the latch keeps early data out (section 3.4).
     - The window bench on si_tdet_1, and the latch stage of the block in
       the late-data bench.
     - Cell and block not built yet. Pending as release:cell:si_tdet_1,
       release:study:detection_window and release:bench:late_data_error.
   * - R8
     - ERR of si_edff and si_canary_1 moves only after a detection, which no
       legal input sequence makes, so signoff cannot simulate its arcs. A
       table of the latest rise read as the clear delay is wrong by about the
       window.
     - A permanent open item, or an unchecked table.
     - cell_rise is the latest rise after a detection and cell_fall the
       clear delay. signoff notes the arcs as not simulated, and the window
       bench compares the tables with ngspice (section 7).
     - The spec row error_arcs_match_simulation, and the earliest ERR rise
       checked against the hold of the sampling register.
     - Cells not built yet. Pending as
       sidelatch:spec:error_arcs_match_simulation and
       release:study:detection_window. Section 2.3 adds a rule for the
       balance of ERR.
   * - R9
     - A two-stage path trimmed to balance at one load drifts far out of
       balance at heavier loads.
     - Misses the requirement on real loads.
     - Output stages are balanced at load with a p to n ratio near 2.7 to
       2.9, and the rule is measured at every table load (sections 3.1
       and 8).
     - The balance bench benches/balance.sp, written by
       python3 -m sidelatch.benches.balance, measures every arc of every
       listed cell at every table load at 100 ps input slew and prints each
       figure with its cell, arc and load, and each miss over 10%.
       tests/test_balance.py holds the generator and the miss lines, and
       tests/test_cross_checks.py compares the bench at 20 fF with the
       typical Liberty.
     - signoff's spec check runs the bench at tt_025C_1v80 on si_clkbuf_4
       (A to X) and si_dlxtp_1 (D to Q and GATE to Q), and the row
       rise_fall_balance passes. CLK to Q of the drawn si_edff_1 already
       misses the rule at tt at 70 fF and 150 fF; pending as
       release:cell:si_edff_1.
   * - R10
     - In an ngspice control loop a failed measure keeps the old value of its
       vector and ngspice still exits 0, so a bisection steps past the point
       where Q stops switching.
     - Silent wrong tables and study figures.
     - One tagged line per point, and a failed, missing, repeated or
       out-of-interval value stops the run (section 6).
     - tests/test_ngspice.py runs a real ngspice deck with a forced failed
       measure, and the runner sidelatch/ngspice.py must fail on it.
       tests/test_characterize_run.py drives the real leakage deck of
       si_clkbuf_4 with a measure that cannot be made through the
       characteriser, which must stop with the cell and point named and
       write no result, and tests/test_characterize_transient.py does the
       same with a transient deck through the runner.
     - The runner and the characteriser stop on the forced failure.
       ngspice 45 clips an integ or avg window at the end of the run without
       printing a failure, so the transient decks use no such measure, and
       the leakage deck's avg windows end at the end of its run, which
       tests/test_characterize_leakage.py holds.
   * - R11
     - Steps of the first order of work did not fit three-hour issues, the
       sizing studies came after the cells they size, and a clock-pin spread
       over one cell passed at a vacuous 0%.
     - Rework and false passes.
     - Smaller steps, studies at schematic level before drawing, and spread
       benches that print nothing until two drives exist (sections 8
       and 13).
     - The spread rows stay open until si_edff_2 and si_dlxtp_2 exist.
     - Open as sidelatch:spec:dlxtp_gate_capacitance_spread and
       sidelatch:spec:edff_clock_capacitance_spread.

2. Cases of the Second Review
-----------------------------

A second reading of the architecture found the three cases in the table
below. They were found by reading. Case 2 was then simulated on the schematic
netlist of si_dlxtp_1, and cases 1 and 3 concern parts that are not built yet.
For those parts the rule that they must follow when built is stated in this
section until their own descriptions exist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 40

   * - No.
     - Case
     - Severity
     - Status
   * - 1
     - A sum bit stored in si_canary_1 can be wrong without setting the
       sticky error (architecture sections 3.5 and 10).
     - Silent wrong sum.
     - Block and si_canary_1 not built yet. The rule is in section 2.1, and
       the case is named in the pending row release:cell:si_canary_1.
   * - 2
     - No minimum pulse width is measured or written, though storage depends
       on the load (sections 3.2, 3.3 and 6).
     - Silent wrong storage.
     - Holds for si_dlxtp_1 at schematic level (section 2.2) and on its
       extracted netlist. The characteriser now finds the least GATE high
       and low widths at three GATE slews and three loads on Q, storing
       both values, and writes them as a min_pulse_width group against the
       load and as $width checks (section 2.2). signoff's arcs check
       simulates the high width at its first entry; the low width is
       compared with a second simulation by
       test_low_width_by_bisection_against_liberty in
       tests/test_constraint_checks.py, and the load rule by
       test_load_rule_at_max_capacitance. The CLK widths of the flip-flops
       wait for si_edff_1, whose pending row names them.
   * - 3
     - ERR of si_edff cannot meet the 10% balance row with its delays as
       defined (sections 7 and 8).
     - A spec row that cannot pass.
     - The arithmetic holds (section 2.3). si_edff is not built yet, and
       the balance bench compares the rise and fall of one arc only. The
       case is named in the pending row release:cell:si_edff_1.

2.1 Late Sum Bit under si_canary_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

si_canary_1 warns only when data arrives inside the band Td before the main
setup time. Data that arrives after the main setup time is missed by both of
its flip-flops, so the cell keeps the old value and ERR stays low. Take sum
bit 7 in si_edff_4 with a 250 ps window and sum bit 6 in si_canary_1. The
late period of the block is the arrival at bit 7 less 125 ps. With a6 = b6 the
carry out of bit 6 does not depend on the carry into it, so bit 7 settles
early while bit 6 follows the ripple from bit 0 and is the only late bit. The
operand pairs of the full carry chain make bit 7 late as well and hide the
case.

The proof block must follow the rules below when it is built.

1. Every sum bit that a late period can make late is stored in si_edff_4.
2. si_canary_1 is placed in parallel on the same D as such a bit, as a
   warning monitor, and not as its only register.
3. The late-data bench drives, beside the full-carry pairs, an operand pair
   with a6 = b6 and a carry rippling from bit 0 into bit 6, and checks that
   the sticky error is set.

2.2 Minimum Pulse Width of si_dlxtp_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a heavy load on Q and GATE high for a short time, T1 closes while Q
still shows the old value. The feedback inverter then drives X back to the
old value, and neither the setup check nor the hold check sees it.

The case was simulated on the schematic netlist of si_dlxtp_1 with the study
pulse_width. It bisects the least GATE high width that stores each data value
with 5 fF and with 150 fF on Q, the largest load per unit of drive of the
table grid (architecture section 6). ``make study-pulse-width`` writes the method of the
study, the run that made its figures and the least widths to
doc/studies/pulse_width.rst, and the figures are not repeated here.

The case holds for si_dlxtp_1. At 150 fF a 200 ps pulse leaves the old value
for both data values. X has reached the new value when GATE falls, while Q
still shows the old one, and the old value is restored. The least width at
150 fF is several times that at 5 fF for both data values (section 2 of
doc/studies/pulse_width.rst). The GATE low width and the CLK widths of the
flip-flops have not been simulated.

The characteriser follows the rules below, of which the first replaced the
earlier rule of a single width at the largest table load (R12).

1. The least high and low widths of GATE (latches) and of CLK (flip-flops)
   are tabled against the GATE or CLK slew and three loads on Q, with correct
   storage of both data values as the criterion, and the larger of the two
   is the table entry.
2. They are written as a min_pulse_width timing group in Liberty and as
   $width checks in the Verilog models, at the nominal load.

A high pulse counts when the value on D is stored. A low pulse counts when
D, moving to the other value in the middle of the pulse, is held off Q until
GATE rises: Q crosses 50% no sooner than 2 ps before the GATE-to-Q delay of a
long low pulse. A low pulse that is too short lets D through T1 before it has
closed, and Q leads by 10 ps to 40 ps. Two other rules were tried on the
extracted netlist and not used: Q staying on its side of 50% until GATE
rises passes at every width, since Q cannot follow D within a short pulse,
and a lead of 5% of the delay passes at every width at the largest load,
where 5% is more than the lead.

2.3 Balance of ERR in si_edff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ERR cell_rise is the window close plus the propagation delay, and cell_fall
is the clear delay, both from the rising edge of CLK. The case assumes
Tw = 200 ps and 150 ps of propagation each way, which gives a rise of 350 ps
and a fall of 150 ps. They differ by 200 ps, which is 80% of their mean of
250 ps, and the arithmetic of the case is right. With equal propagation tp
each way the share is Tw / (tp + Tw/2), which stays within 10% only for Tw
below about 0.105 tp (16 ps at tp = 150 ps). The row therefore fails for
every window of the 200 ps to 300 ps target, whatever the sizing.

The balance bench must follow the rules below when it is built.

1. ERR rise is measured from a change of D inside the window to ERR, and ERR
   fall from the clearing rising edge of CLK.
2. The 10% limit of balance.skew_pct is kept for that pair.
3. The window-close table (ERR cell_rise from CLK) serves timing only, and is
   checked by the window bench as in R8.

3. Findings on the Load Rule and the si_edff Trial
--------------------------------------------------

Design Review of the Architecture, sections 4 and 5, gives findings R12 to
R21: R12 to R15 from a review of the latch load rule and the si_edff output
stage, R16 to R21 from a schematic-level trial of si_edff and a review of its
timing. R12 and R13 concern si_dlxtp_1 and are covered now. R14 to R19 belong
to si_edff and R20 and R21 to the block, and their rows name the pending rows
that keep them open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 22 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R12
     - A latch hold written at the largest load is about 130 ps earlier
       than the hold at 0.5 fF, so data that changes up to 128 ps before
       GATE falls is taken at a light load while static timing shows no
       violation.
     - Silent wrong capture.
     - Setup, hold and GATE width tables carry the load on Q as an axis
       (related_output_pin Q, related_out_total_output_net_capacitance, from
       the smallest to the largest table load, with the points of R23), so
       that OpenSTA applies each by the load of the net.
     - In tests/test_constraint_checks.py,
       test_data_at_characterised_setup_and_hold places data at the
       characterised setup and hold of the smallest and of the largest
       load, each at its own load, and
       test_constraint_tables_change_with_load reads the setup and hold
       tables at both loads, which must differ by more than the 1 ps search
       step at every slew pair and both corners. signoff's arcs check
       simulates each setup and hold entry that it draws at its own load.
       tests/test_liberty.py runs OpenSTA at two loads.
     - si_dlxtp_1 carries the tables at tt_025C_1v80 and ss_100C_1v60 and
       passes signoff's liberty and arcs checks at both corners.
   * - R13
     - A setup or width found at the heavy load still stores 30% short of
       it at 0.5 fF, which signoff's arcs check rejects as too much.
     - CI red on a central cell.
     - The load axis of R12.
     - signoff's arcs check on si_dlxtp_1 (the cell works at each setup,
       hold and pulse width, and is disturbed 30% short of it), and later
       on si_dlxtp_4.
     - si_dlxtp_1 passes at both corners. si_dlxtp_4 is pending as
       release:cell:si_dlxtp_4.
   * - R14
     - A CLK width set by the detection window cannot be shown by a
       steady-data trial, since a trial 30% short still stores with ERR
       low.
     - CI red at the si_edff step.
     - min_pulse_width is the storage width; the high phase that detection
       needs is checked by the window bench against the block clock and
       stated in the datasheet.
     - The window bench, and signoff's pulse-width trial.
     - Belongs to si_edff, not drawn yet. Pending as
       release:cell:si_edff_1 and release:study:detection_window.
   * - R15
     - A drive-scaled output inverter on the slave node moves the XOR timing
       of si_edff, and ERR glitches for up to 76 ps in a legal capture.
     - Broken ERR in legal operation.
     - Q is driven through a first stage of one size in every drive, then
       the scaled stage, and ERR must not move by more than 10% of the
       supply in a legal capture.
     - The window bench's largest ERR excursion per drive and corner, and
       signoff's setup and hold trials.
     - Belongs to si_edff. Pending as release:cell:si_edff_1,
       release:cell:si_edff_2 and release:cell:si_edff_4.
   * - R16
     - ERR rises after the window closes, not from the arrival of the data.
     - Wrong tables and behaviour table.
     - The behaviour table and the ERR arcs say that ERR rises after the
       window closes.
     - The window bench's ERR rise against the arrival.
     - Belongs to si_edff. Pending as release:cell:si_edff_1 and
       sidelatch:spec:error_arcs_match_simulation.
   * - R17
     - The latest ERR rise has no bound, and late data near the D-side
       close is lost with no error.
     - Silent wrong result.
     - detection_window_close ends a resolution margin before the D-side
       close, and the datasheet states the lost band.
     - The window bench, and a late run that lands data at
       detection_window_close.
     - Belongs to si_edff and the block. Pending as
       release:cell:si_edff_1, sidelatch:spec:detection_window_width and
       release:bench:late_data_error.
   * - R18
     - A hold set to the window width is shorter than the D-side close, so
       a change at that hold still raises ERR.
     - Silent false error.
     - hold_rising is the D-side close measured by the window bench.
     - signoff's hold trial on si_edff (disturbed 30% inside).
     - Belongs to si_edff. Pending as release:cell:si_edff_1.
   * - R19
     - The least CLK widths must cover the shadow latch and the delay chain
       as well as the main flip-flop, or ERR rises in a legal capture at a
       clock that static timing accepts.
     - CI red at the si_edff step, or false errors.
     - Both widths cover the main flip-flop and the shadow latch with ERR
       low; the phases that detection needs are measured by the window
       bench.
     - signoff's pulse-width trials and the window bench.
     - Belongs to si_edff. Pending as release:cell:si_edff_1.
   * - R20
     - An or4 in front of the group register does not fit the late period,
       so errors are lost.
     - Lost errors.
     - Each ERR is registered first and the registered bits are OR-ed
       (architecture section 10).
     - Block STA on the ERR arcs, and the late run at
       detection_window_close.
     - Belongs to the block, not built yet. Pending as
       release:block:central_cells_routed, sidelatch:routed and
       release:bench:late_data_error.
   * - R21
     - Hold repair from the kit's tables lands padded paths inside the
       window at ss, which raises false errors on correct cycles.
     - False errors on correct cycles.
     - HOLD_SLACK_MARGIN of at least 10% of the largest si_edff hold in the
       block's config.mk, and the late-data bench prints the earliest
       arrival at each si_edff D against its close.
     - The late-data bench's on-time run and its arrival report.
     - Belongs to the block. Pending as release:block:proof_adder_routed,
       release:bench:late_data_error and
       sidelatch:spec:on_time_data_leaves_error_clear.

4. Findings on Constraint Accuracy
----------------------------------

Design Review of the Architecture, section 6, gives findings R22 to R24 on the
setup, hold and width tables of si_dlxtp_1: a separate bench found the tables
exact at their grid points but optimistic between them, and a hold criterion
that let Q glitch to 41% of supply. All three concern si_dlxtp_1 and are covered
now.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 22 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R22
     - At tt, GATE and D slews of 100 ps and 20 fF, a D rise 6 ps after the
       written hold pulls Q to 41% of supply before the old value returns,
       because the hold only kept Q on its side of 50%.
     - Glitches that static timing accepts reach the next stage.
     - Hold is the smallest offset at which the stored value is kept and Q
       stays within 10% of supply of its rail at every time, plus 2 ps
       (hold_passes in sidelatch/characterize/constraint.py, which watches
       Q from before D or GATE moves to the end of the segment).
     - In tests/test_constraint_checks.py,
       test_q_within_a_tenth_of_supply_at_the_interpolated_hold drives D at
       the hold that OpenSTA reads at that point (checked by
       test_opensta_reads_the_interpolated_tables_off_the_grid), and
       test_data_at_characterised_setup_and_hold does the same at grid
       points of both loads. signoff's arcs check runs its hold trials.
     - Covered. si_dlxtp_1 passes signoff's arcs check at both corners.
   * - R23
     - Three points per axis matched simulation at the grid points but were
       up to 39 ps optimistic between them (hold at a 0.8 ns GATE slew),
       and a study of cell centres alone hides errors of opposite sense
       along two axes.
     - Silent timing failure between grid points.
     - Setup, hold and width tables each have their own axes, with points
       where their curves bend (README section 5): setup on 3 GATE slews,
       9 D slews and 4 loads, hold on 11 GATE slews, 3 D slews and 2 loads,
       widths on 5 GATE slews and 2 loads. No grid value is moved. The
       characteriser confirms each committed limit in two transients, each
       value in a transient of its own, and searches only where that fails.
     - The midpoint study (make study-constraint-interpolation,
       doc/studies/constraint_interpolation.rst) simulates every edge
       midpoint and cell centre at both corners, and
       test_setup_and_hold_off_the_grid_against_interpolated_liberty runs
       its own bisection at GATE and D slews of 100 ps and 20 fF.
     - Covered. Misses of the study stand in signoff/pending.
   * - R24
     - An interpolation allowance larger than the 2 ps hold margin lets Q
       pass 10% of supply between points (10.4% at tt, 100 ps slews and
       20 fF, 3 ps before the limit).
     - Broken bound between points.
     - Hold may be optimistic by at most its 2 ps margin, with no share of
       its value; setup and widths by 3 ps or 3%, the larger.
     - The midpoint study judges each hold against 2 ps, and the off-grid
       test in tests/test_constraint_checks.py does the same.
     - Covered, with the misses of R23.
