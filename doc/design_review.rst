Design review
=============

The design was reviewed before any code was written, by reviewers who saw only the
requirements and the design. Each row below is a case they worked through that broke the
design, what was changed, and the test or run that now covers it. Where the part that
carries the test is not built yet, the row says which part will carry it, and the part
stands on the pending list.

Two rows come from a second reading of the design and the specification, in which nothing
was simulated. They were checked here with the shortest run that shows them. The seven rows
from the one on the seed step onward come from the review of the changes recorded in "Design
as built", by a reviewer who saw only the specification, the design and those changes, and
who ran ngspice and the tool to show each case.

The six rows from the one on the changed delay rule onward are the findings of the review of
the design change that keeps negative delays and makes the sampler's decisions independent of
the BLAS kernel. The last four rows come from a review of the built change, by a reviewer who
saw only the specification, the design and "Design as built", and who ran the characterisation
under three BLAS kernels and replayed the sampler's fits to show each case. The row on eight
held-out points comes from a run of the six first cells and signoff's arcs check on it, and the
three rows after it from a review of the farthest-node pick that fixed it, by a reviewer who saw
only the specification, the design and "Design as built". The row on the whole-transient charge
comes from the second-method probe of the logical-effort part, the six rows after it from the
review of that part, and the five rows after it from the review of the calculator, chains, OpenSTA
and mapping, each by a reviewer who saw only the specification, the design and "Design as built",
and who ran ngspice, OpenSTA, Yosys or the tool to show each case. The last six rows come from the
review of the change that adds cells to a build, makes run folders as needed, handles Ctrl-C and
reads the model file and Liberty strictly, by a reviewer who saw only the specification, the design
and "Design as built", and who ran the tool on copies of a real build to show each case.

The row on the seven-stage chain comes from a probe of chains that the project's rules accept,
the row on the slow-edge chain from the review of the design, and the two rows after them from the runs
of the shaped-edge change that fixed the seven-stage chain. The five rows after those come from
the review of the shaped-edge change by a reviewer who saw only the specification, the design and
"Design as built", and who ran ngspice, signoff's arcs check and the tool to show each case. The
last five rows come from the review of the design's section on the calculator's binding to its
model file and its cost, and the test or benchmark run named in each covers it on the built code.
The six rows after them come from the review of the built calculator by a reviewer who saw only the
specification, the design and "Design as built", and who ran the tool, OpenSTA and probe netlists
to show each case.

The row on reading the pending list comes from the review of the design's section on held-out
verification. The nine rows after it come from a probe of the landed code that fed it the inputs
a new user would try, and from two runs that applied deliberate bugs to copies of the code and ran
the whole test suite on each (seeds 6113 and 7321 chose the bugs).

The five rows after those come from the review of the design's sections on the sampler's cost
and held-out verification, the row after them from the dense-grid replay that chose the new stop
rule (see "Design as built", section Stop rule and knots), and the last seven from the review of
that change by a reviewer who saw only the specification, the design and "Design as built", and
who replayed the sampler on the dense grid and ran ngspice at one point to show each case.

The last rows come from the second corner and the library build: the four rows of the design
review on the ss corner and the library record, a probe of signoff's pending rows, and the
findings of a review of that change by a reviewer who saw only the specification, the design and
"Design as built", and who ran signoff, the tool and ngspice on a copy of the repository.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Delays go negative at slow input and light load (inv_1 A to Y fall measures -22.4 ps at
       1.5 ns and 0.5 fF at tt). Fitting ln(d) with those rows dropped extrapolates a positive
       table there, tens of ps off.
     - serious
     - Delay is fitted as ln(d + s/1.2), the delay from the start of the input ramp, which stays
       positive. This row first kept negative rows out of the fit. That part is superseded by
       the rows on the changed delay rule below: negative delays are now fitted and counted.
     - ``tests/test_surrogate.py`` (a surface that crosses zero, fitted with its negative nodes
       kept).
   * - Side states merged into one table. a22oi_2 A1 to Y rises slowest in one state and falls
       slowest in another, and fa_1 A to SUM differs by a factor of three between its senses.
     - serious
     - The Liberty keeps one timing group per pin and sense holding the slowest state of that
       sense at every point. The model file keeps every state. Chains tie side inputs to the
       state the Liberty holds.
     - ``tests/test_measure.py`` (pointwise maximum over states, both orders);
       ``tests/test_judge.py`` (a written table is the pointwise slowest of two crossing states, in
       either order); a22oi_2 and fa_1 are in the CI sample. ``reports/chains_tt.md``: chain1 passes
       a22oi_2 B1 to Y tied to A1=1 A2=0 B2=1, the slowest state for both edges, and chain2 the
       non-unate mux2i_1 S to Y tied to A0=0 A1=1, whose other sense OpenSTA then disables; both are
       within 5.6 % for the surrogate and OpenSTA. ``tests/test_calc.py`` (a tied side input selects
       its state, a logic-driven one the slowest, for each edge).
   * - Taking h from the output pin capacitance could not fail, because C_in cancels in
       tau (g h + p) when g is derived through C_in.
     - serious
     - g, p and tau are stored as numbers, h is computed in one function from a load in fF, and
       output capacitance is measured so the fault has a real value to read.
     - The ``[[fault]]`` ``h_output_cap`` (LE playback of inv_1 and nand2_4): inv_1 A to Y misses
       by +18.0 % rising and +26.6 % falling at h = 8, because inv_1's Y measures 1.69 fF against
       2.27 and 2.09 fF at A. On our extracted nand2_4, Y (8.83 fF) is close to A (8.74 and
       8.27 fF), so nand2_4 alone would not catch the fault, unlike the design's kit-netlist
       figures. ``tests/test_effort.py::test_h_against_a_hand_calculation_at_nand2_4_a`` checks h
       against a hand calculation with unequal rise and fall capacitances.
   * - The slew share of the logical-effort error could pass 100 % when it was a linear slope
       times the slew difference.
     - serious
     - Each stage's slew part is the surrogate's own change between the two slews at the
       stage's load, and the share is taken over absolute parts, so it lies in 0 to 1.
     - ``tests/test_chains.py::test_slew_share_counts_parts_that_cancel`` (parts that cancel, in
       both orders); ``nudge chains`` in CI simulates the stage with the largest slew part alone at
       both slews (chain3 u3, nor2_8 A to Y: 47.9 ps in ngspice against 49.4 ps from the
       surrogate, each delay within the point bound, ``reports/chains_tt.md``).
   * - The accuracy budget did not close: a 1.9 ps LOO residual at a 14 ps point plus 1 ps of
       table interpolation exceeds the 2 ps bound.
     - serious
     - The point bound is split: 2.5 % or 1 ps for the sampler, 1 % or 0.5 ps for the table grid,
       and 1.5 % or 0.5 ps for the difference between our decks and signoff's.
     - ``tests/test_sampler.py`` (each stop limit just inside and just past); ``tests/test_judge.py``
       (a table grid just past its share misses). The deck difference is measured in CI by
       ``nudge budget`` at three points of signoff's arcs check (``reports/budget_tt.md``,
       ``tests/test_budget.py``).
   * - The sampler fault could not fail on a number, because a missed arc is left out and then
       nothing fails.
     - serious
     - Misses are listed by name in the pending list with their error, and a miss that is not
       listed, or a listed miss that passes, fails the run.
     - ``tests/test_characterise_cli.py`` (characterise and verify each fail on an unlisted miss and
       on a listed miss that passes); the ``[[fault]]`` ``sampler_in_sample``, whose patch stops the
       sampler on in-sample error and which ``nudge verify`` catches at 5.9 to 13.7 times the bound
       on inv_1 and nand2_4 (``signoff run`` of this change).
   * - Knots outran the points: 12 kept rows against 15 coefficients gave predictions off by
       orders of magnitude and wrong stop times.
     - minor
     - A knot is added only when the fit stays full rank with at least 4 more kept rows than
       coefficients. While any point has leverage 1, stop times come from the nearest measured
       point.
     - ``tests/test_sampler.py`` (a knot refused one row short, the stop-time source, found in
       whole grid steps with ties to the lower index); ``tests/test_surrogate.py`` (leverage 1
       judged on the rows without the penalty).
   * - A hung or crashed ngspice had no limit, and a time limit hit only on a slow machine would
       change the written library.
     - minor
     - A watchdog of 20 times the deck's estimated cost, never under 60 s, stops the whole run
       with the deck's name. Nothing is cached and no arc is left out for a tool failure.
     - ``tests/test_runner.py`` (a simulator that never returns, a crash line, a missing log).
   * - CI time did not close once ss joined, and fault copies re-simulated because deck text
       held folder paths.
     - serious
     - Stop time and step follow the predicted edge, cache keys replace include paths by file
       hashes, CI prints every stage's time and stops itself at 60 minutes, and ss in CI is a
       fixed subset.
     - CI's stage-time table; ``tests/test_cache.py`` (the same deck in two folders).
   * - No budget for the 10 % median against the kit. inv_1 and nor2_8 sit far from the kit in
       some arc classes before any code.
     - serious
     - The first cells report per-class histograms and the corner median before the library
       grows, after the conventions that could move them are checked.
     - ``reports/reference_tt.md`` and signoff's reference check in CI.
   * - One reference slew for both edges makes the h = 1 fall delay miss by 13 %, and chains of
       the six cells span h beyond the fitted range.
     - serious
     - Each input edge gets its own reference slew from inv_1's alternating fixed point. Chains
       keep every stage's h within 1 to 8 and start at the reference slew.
     - ``tests/test_effort.py`` (the fixed-point pair against a hand calculation, and each slew the
       output slew of the other). With the two reference slews (108.1 and 53.3 ps at tt) and the line fitted by
       relative error, the LE playback in CI stays within 4.9 % on every arc of the CI sample
       (``reports/effort_tt.md``). ``tests/test_chains.py::test_stage_h_outside_one_to_eight_fails``
       (h just outside the range on either side); ``nudge chains`` refuses a chain stage outside 1
       to 8, and the three chains span 1.69 to 4.87. Each chain's LE error predicted from the
       surrogate stands beside the measured one in ``reports/chains_tt.md``.
   * - The design counted 16 arcs for the six cells. They have 18, which with non-unate arcs
       split by sense gives 22 timing groups and 41 side states.
     - minor
     - Counts corrected.
     - ``tests/test_logic.py`` (arc, group and state counts of the six extracted cells).
   * - A chain through a cell left out of the Liberty is reported as not timed and put on the
       pending list, so CI could pass with two timed chains, or none, although the path bound
       is an accuracy gate.
     - serious
     - An untimed chain stays a listed case, but ``nudge chains`` fails unless three chains of 5 to
       7 stages are compared with the bench, the calculator and OpenSTA.
     - ``tests/test_chains.py::test_command_fails_with_fewer_than_three_timed_chains`` and the stage
       count tests beside it.
   * - The second capacitance method, run for one edge at 15 %, cannot catch swapped rise and
       fall values that differ by 6 %.
     - serious
     - Charge over the whole transient gives equal edges (inv_1 A 2.4231 and 2.4230 fF), because
       charge is conserved over a full swing. The charge is now taken over the input ramp
       (see the next row), which gives inv_1 A 2.265 fF rising and 2.086 fF falling. The check
       runs both edges at inv_1 A and requires each edge within 15 % of its same-delay capacitor
       and nearer to it than the other edge's value is, which is exactly the condition under
       which swapped values fail. The earlier wording, agreement within half the edge
       difference, would also bound the error at 4.3 % and is not met: the falling edge is
       7.2 % (0.14 fF) off, against half the difference of 0.09 fF.
     - ``tests/test_second.py`` (each edge just inside and just past 15 %, swapped values that
       lie within 15 % failing); ``nudge effort --playback`` in CI (+2.2 % rising, +7.2 %
       falling).
   * - Charge over the whole transient made pins 9 to 28 % heavier than the capacitor that
       gives an inv_1 driver the same delay, so the second method missed 15 % on the falling
       edges of inv_1 A (24 %) and nand2_4 A (28 %).
     - serious
     - The charge is integrated over the input ramp only, as the design's wording says. That
       brought all three probed pins within 15 % (at most 11 %, nand2_4 A falling).
     - ``tests/test_pincap.py`` (the deck's integration window); the probe table in "Design as
       built"; the ``pincap:second-method`` check in CI.
   * - The seed step was not short enough on strong cells. buf_8 (kit netlist, tt) at 5 ns and
       50 fF got a 150 ps step for a 146 ps edge and read its rising slew 35 % high. nor2_8 and
       nand2_4 nodes read 1.4 to 3.5 % high, and those rows are also what the node check judges.
     - serious
     - The step follows the output edge only, the seed step assumes a 2 kOhm driver, and every
       row whose measured slew spans fewer than ten steps is rerun at a twentieth of that slew.
     - ``tests/test_rows.py`` (a coarse row rerun at the finer step, a fine row kept).
   * - Judging written arcs at the full 5 % or 2 ps leaves nothing for the difference between our
       decks and signoff's, and no arc met the sampler's 2.5 % or 1 ps share at the 64-point cap
       (held-out surrogate errors up to 3.7 % on nand2_4 B to Y).
     - serious
     - The deck difference was measured at signoff's 24 points on inv_1 and nand2_4: 0.62 % at
       worst, inside its 1.5 % share. The written arcs stay judged at the specification's 5 %
       or 2 ps, and signoff's own direct runs still gate every written table. Tuning the
       sampler so that it meets its share is left for the sampler part.
     - The probe recorded in "Design as built"; the pending row ``budget:decks``.
   * - Dropping negative-delay rows leaves the slow-input, light-load corner to extrapolation.
       nor2_8 B to Y at tt drops 11 rows and fills -64.3 ps where ngspice reads -45.5 ps at
       1.5 ns and 0.5 fF, and inv_1 at ss misses by 2.3 ps at 5 ns and 0.5 fF.
     - serious
     - Negative delays are now kept in the fit and counted apart, and the README states the
       departure from the specification with the design's three runs.
     - ``tests/test_surrogate.py`` (the fill at kept negative nodes within the bound; the
       dropping case stays an expected failure that shows what dropping does).
   * - The seed stop time is short at the fastest, lightest point for fa_1 (0.45 ns where up to
       1.0 ns is needed at ss).
     - minor
     - No fix. The rerun at four times the stop time recovered every such row in the reviewer's
       runs, with a 1.7 times margin at ss.
     - ``tests/test_rows.py`` (the rerun with four times the stop).
   * - The seed stop time from a 20 kOhm driver makes one transient of buf_8 at 5 pF run 2400 ns
       at a fine step (492 s).
     - minor
     - The step no longer follows the input ramp. The stop time for strong cells at large loads
       is left for the buffers, which are not built yet.
     - Comes with the hd buffers.
   * - Table growth could pass 32 points per axis, and a grid still over its share was written
       without a word.
     - minor
     - Only the worst intervals are split, up to 32 points per axis, and a table still over its
       share is a miss of its arc and sense: left out and listed like any other miss.
     - ``tests/test_heldout.py`` (growth stops at the axis limit); ``tests/test_judge.py`` (a
       grid just over its share misses, just under passes).
   * - The model file stored only the breakpoints, and rebuilding it with the usual repeated end
       knots gave 1514 ps instead of 294 ps.
     - minor
     - The model file stores the full knot vectors, and the held-out check judges the surfaces
       rebuilt from its text.
     - ``tests/test_surrogate.py`` (a surface rebuilt with scipy from the file's text).
   * - The changed delay rule dropped rows whose ramp-start delay is not positive. No correct
       deck gives one, so the rule turned a deck fault into an accuracy miss.
     - serious
     - Such a crossing is a measurement error: rerun once with four times the stop time, then
       stop with the deck's name and netlist. No delay row is dropped.
     - ``tests/test_rows.py`` (a crossing 1e-6 ns before the ramp start is rerun, twice stops
       the run, 1e-6 ns after is kept); the CI sample's summary counts 5 negative delays kept.
   * - The departure from the specification on negative delays was understated and cited only
       the runs that favour it.
     - minor
     - The README says that the specification names negative delay as non-physical and cites
       all three runs of the design, including the one whose fill held the bound.
     - The README section on negative delays.
   * - Last-bit differences between BLAS kernels changed the sampler's picks (nand2_4 B to Y
       written under one kernel, a 1.43 times miss under another), and rounding scores does
       not help because a score near a rounding boundary flips as often.
     - serious
     - Fits are solved by QR of the stacked rows and penalty rows on one BLAS thread, never by
       the normal equations. While a fit is saturated, candidates score by integer grid
       distance, so the seed's mirror-image candidates tie exactly and fall to the index order.
     - ``tests/test_sampler.py`` (the seed's picks, the index tie of stop-time sources);
       ``tests/test_surrogate.py`` (QR against the normal equations on a well-posed case);
       the CI stage ``kernel``.
   * - A byte comparison of the Liberty under two kernels would fail with every decision equal,
       because filled values differ in their last digits.
     - medium
     - CI compares the recorded decisions exactly and table values, axes and pin capacitances
       within 1e-6 relative. Byte identity stays the rule between worker counts on one machine.
     - ``tests/test_compare.py`` (a changed pick and a value 2e-6 off fail, 9e-7 passes);
       the CI stage ``kernel``.
   * - OPENBLAS_CORETYPE varies only BLAS; numpy's own exp and log dispatch by CPU features.
     - medium
     - The second CI run also sets ``NPY_DISABLE_CPU_FEATURES`` to every dispatched feature,
       and fails unless its summary shows the other kernel and no dispatched feature.
     - The CI stage ``kernel``.
   * - The held-out text compared the written table with every state's ngspice value, so a
       multi-state arc would always miss.
     - serious
     - Each state's surrogate is judged against that state, each table against the slowest state
       of its group and output edge.
     - ``tests/test_judge.py`` (a two-state arc whose states differ, in both orders).
   * - The leverage-1 test on the penalised fit misjudged points both ways. Non-interpolating
       points of nand2_4 (1 - h = 1.15e-6) were taken as leverage 1, so 20 picks of the CI sample
       were made by grid distance, while a point that alone reaches one basis function of a
       1-knot fit (true leverage 1, penalised 0.3) reported a 3.5 fs LOO error and let the stop
       rule hold with the fit 40 % off.
     - medium
     - Leverage 1 is judged on the rows without the penalty, with fixed margins far from the
       last bits: rank by singular values above 1e-9 of the largest, leverage above 1 - 1e-9.
     - ``tests/test_surrogate.py`` (the lone point is pinned, a point at 0.99 is not, rank
       unmoved by 1e-15 noise).
   * - ``nudge compare-models`` passed two files with no cells, no arcs or no decision record,
       so a build that stopped writing the record would keep the kernel gate green.
     - medium
     - A model file without cells, arcs, rounds with picks, table values or surfaces is refused,
       and the CI stage checks that each file holds the cells its run characterised.
     - ``tests/test_compare.py`` (each missing part, in either file).
   * - The surfaces of states that are not the slowest, which the calculator reads, were not
       compared: a 1 % shift of one surface passed.
     - minor
     - Every surface is compared at the table nodes within 1e-6 relative, and the count of
       negative delays exactly.
     - ``tests/test_compare.py`` (a surface 1 % off fails).
   * - A misspelt control command (``altr: no such command``) or an unreadable temperature
       (``Warning: Could not set temperature``) let a deck run on at the wrong load or at 27 C.
       Neither can come from the current templates.
     - minor
     - Both messages fail the deck like an error line.
     - ``tests/test_runner.py`` (both lines fail the deck).
   * - Eight held-out points per arc do not cover the range. In a six-cell run at tt the mux2i_1
       A0 to Y surrogate (A1=0 S=0, input rise) missed ngspice by up to 21.1 ps (1.60 times the
       bound) between slews of 0.59 and 1.1 ns and loads of 8 and 15 fF, where the sampler had put
       no point after 64; our check passed the arc and signoff's arcs check failed it (253.5 ps
       against 236.7 ps at 937.7 ps and 7.971 fF).
     - serious
     - The last pick of every round is the free node farthest from all taken points, because the
       predicted LOO change stays small in a gap whose neighbours fit well. A 33 x 33 ngspice grid
       of the arc found 98 points over the bound with the old picks and none with the new ones
       (worst 0.72 times the bound), at the same 64-point cap.
     - ``tests/test_sampler.py`` (the farthest pick and its ties); the 33 x 33 probe recorded in
       "Design as built"; mux2i_1 back in the CI sample under signoff's arcs check.
   * - Once the grid fills up (a user cap of 120), the farthest free node can lie one diagonal
       step from a pick of the same round, against the spacing rule.
     - minor
     - The farthest pick skips nodes within one step of the round's picks, and the round ends
       short when none is left. The default cap of 64 never reaches this.
     - ``tests/test_sampler.py`` (a farthest pick next to a round pick is refused).
   * - Short rounds near the cap were not described: with room for one point the only pick is
       the farthest node.
     - minor
     - "Design as built" now states it.
     - ``tests/test_sampler.py`` (a one-point round).
   * - The probe behind the farthest-node pick is not a command of the project, and its count
       named points where it counted surface values.
     - minor
     - The text now names values, says that the probe script is not part of the project, and
       gives the second reading's own figures beside ours. No command repeats it.
     - "Design as built", section on sampler decisions.
   * - The effort table held one line per arc, sense and edge, fitted to the slowest state, but a
       stage whose side inputs are tied runs in one state. The falling output of fa_1 A to SUM
       (positive sense, tied B = CIN = 1) at h = 1 took 383 ps in ngspice against 544 ps from its
       row (+42 %), and the rising output of mux2i_1 A0 to Y (A1 = 0) was 34 % off.
     - serious
     - One row per side state and output edge (82 rows for the six first cells). The playback
       judges every state against its own ngspice delay, and the calculator takes the tied
       state's row, or the largest LE delay of the states a logic-driven side input leaves.
     - ``tests/test_effort.py`` (two states of one sense, each with its own g and p against a hand
       calculation);
       ``tests/test_playback.py`` (each state against its own delay, in either order);
       ``nudge effort --playback`` in CI (every state within 4.9 %).
   * - The ramp-window capacitance was checked at inv_1 A only, where it fits best. At nand2_4 A
       and nor2_8 A the falling edge reads 12.8 % above the same-delay capacitor, which moves the
       inv_1 driver's delay by 5.4 to 5.9 %. The value also depends on the slew it is measured at
       (inv_1 A rising 2.136 fF at 53 ps, 2.265 fF at 122 ps).
     - medium
     - The second method now runs at nand2_4 A and nor2_8 A as well, each edge within 15 %. The
       measurement slew stays the middle of the kit's range, because the reference slews are
       themselves derived from inv_1's capacitance. The path bounds carry this error, since the
       chains time the Liberty's capacitances against the bench's real pins. No share of the
       budget is set aside for it.
     - ``nudge effort --playback`` in CI (six capacitance rows); the chains report.
   * - The second method's text said it ran under the conditions of the charge measurement, but
       the pin sees inv_1's output edge (about 51 ps rising, 34 ps falling), not the 122 ps ramp.
     - minor
     - The text now says what the pin sees.
     - "Design as built", section on playback and second simulations.
   * - A model file in which inv_1 missed its bound still gave an effort table, with tau and the
       reference slews of every cell taken from a surrogate that missed.
     - minor
     - The derivation stops with the reason.
     - ``tests/test_effort.py::test_missed_reference_inverter_stops_the_derivation``.
   * - The fault that takes h from the output pin is caught on inv_1 only, because on our
       extracted nand2_4 Y lies within 7 % of A. A variant that uses the output capacitance in
       the derivation as well leaves every LE delay unchanged.
     - minor
     - The design as built states where the fault is caught. The tau check rescales the fanout
       slope with the table's own input capacitance, so that variant fails the tau check.
     - The ``[[fault]]`` ``h_output_cap``; ``tests/test_second.py::test_tau_against_a_hand_calculation``.
   * - ``nudge --help`` crashed, because a help text held a bare %.
     - minor
     - The % is escaped, and a test prints the help of every command.
     - ``tests/test_cli.py::test_every_help_text_prints``.
   * - A chain whose path missed its bound could be listed on the pending list and pass, although
       the timed-path bound is an accuracy gate, and a row naming a chain that does not exist was
       never found stale.
     - serious
     - A path or slew-part miss always fails ``nudge chains``. Only a chain that is not timed may
       stand on the list, and a ``chain-miss`` row must name a chain of the folder.
     - ``tests/test_chains.py`` (a listed path miss fails, an unlisted untimed chain fails, a row
       naming no chain fails).
   * - chain3 tied fa_1 CIN to COUT to A=0 B=1, the slowest state in delay but not in slew (126.3 ps
       against 134.1 ps), so OpenSTA passed the next stage another slew than the calculator and the
       bench.
     - medium
     - ``nudge chains`` checks that every tied state is the slowest of its sense in delay and in
       slew at the stage's operating point. No fa_1 arc passes that, so chain3 now runs through
       mux2i_1 S in the positive sense and a22oi_2 B2.
     - The check in every CI run of ``nudge chains``; ``reports/chains_tt.md``.
   * - The SPEF reader accepted resistors, capacitance on nodes outside the net and pins not
       joined to their driver, which the calculator ignored and OpenSTA did not (a 5 kOhm resistor
       moved chain3's OpenSTA delay by 4 %, a stray node drew a warning).
     - medium
     - The calculator and the chains refuse a net whose pins differ from the netlist's, whose
       capacitance sits off its pins, with a resistor other than 0 ohm, or with a pin not joined to
       its driver.
     - ``tests/test_calc.py::test_spef_that_disagrees_with_the_netlist_fails`` (four cases).
   * - ``.COUT()`` crashed the netlist reader with a Python traceback, and a pin connected twice was
       merged silently.
     - minor
     - Empty connections are left open, keeping the line numbers, and a repeated pin is refused
       with its line.
     - ``tests/test_calc.py`` (an empty connection, a pin connected twice).
   * - A stage without an effort row stopped ``nudge chains`` with "no h" instead of reporting the
       chain as not timed; the wire capacitance file claimed h of 2 to 5 where the chains then went down to
       1.47; the calculator's printed table left out the cell and the line part.
     - minor
     - The chain is reported as not timed, the comment is corrected, and the table prints both.
     - ``nudge calc`` output; ``reports/chains_tt.md``.
   * - A cell kept from an earlier run was never checked again: after ``characterise --cap 9
       --held-out 1 inv_1`` a later ``characterise nand2_4`` passed with a Liberty missing inv_1 and a
       comment claiming ``--cap 64``, and after a change to inv_1's netlist it kept the old inv_1
       (``nudge verify inv_1`` then missed by 9.3 times the bound).
     - medium
     - Each cell in the model file records digests of the code, the kit files and its netlist, the
       ngspice version, ``--cap`` and ``--held-out``. A kept cell whose record differs stops the run
       before any deck, naming what differs. The misses recorded for kept cells are compared with the
       pending list, and the Liberty line counts the cells it holds.
     - ``tests/test_characterise_cli.py`` (a kept cell made from other inputs, three cases; a kept
       cell's miss, listed and unlisted).
   * - Two runs on one build folder lost one run's cells (each read the model file at its start and
       wrote it at its end) and, sharing ``runs/w0``, one filed a false ngspice failure.
     - medium
     - Every command that writes into a build holds a lock on it for its whole run, and a second run
       is refused with the first one's process number.
     - ``tests/test_characterise_cli.py::test_two_runs_on_one_build_folder_are_refused``.
   * - Ctrl-C between the writes of the model file, the Liberty and the summary left them from two
       runs, and the next run refused to start on the summary.
     - minor
     - The three files are written under temporary names and renamed together with SIGINT held off.
     - Read in ``nudge/cli.py``; no test sends the signal at that instant.
   * - ``nudge budget`` read the model file without the schema check and ended in a traceback on a
       missing table.
     - minor
     - It reads the file through the same check as every other reader.
     - ``tests/test_bad_input.py::test_budget_reads_the_model_file_through_its_schema``.
   * - The strict Liberty reader accepted a cell defined twice, and ``nudge map`` then ended in
       abc's bare status 6.
     - minor
     - A second cell, a second pin of a cell and a second timing group with the same related pin,
       sense, type and condition are refused with their place.
     - ``tests/test_liberty_read.py`` (a cell, a pin and a timing group given twice).
   * - The design said that ngspice 45 exits 130 on SIGINT; on real decks it died of the signal.
     - minor
     - The text gives both, and the runner treats both as an interruption.
     - ``tests/test_runner.py::test_interrupted_ngspice_is_not_filed_as_a_failure`` (130, -2 and
       -15); ``tests/test_bad_input.py::test_interrupt_during_characterise_files_no_failure``.
   * - A legal seven-stage chain, nand2_4 A and a22oi_2 B1 alternating (ties of chain1, wires
       13.2 fF after nand2_4 and 4 fF after a22oi_2, 25 fF at the output), missed the 10 % path
       bound for a falling input with straight-ramp tables: bench 619.5 ps, surrogate -10.5 %,
       OpenSTA on our Liberty -10.4 %. Each nand2_4 stage with a rising output came out about
       15 % fast, because a real edge takes 0.6 to 0.77 of its 20 to 80 % time to go from 80 to
       95 % where a linear ramp takes 0.25.
     - serious
     - Every deck that stands for a table point drives one shaped edge from a simulated inv_1 chain
       at fanout 4, and signoff drives the same points as ``[models] waveform``. With it the chain
       is at -3.0 % (surrogate) and -3.1 % (OpenSTA) for a falling input and +1.4 % and +1.3 % for a
       rising one, and no chain is worse than 3.1 % ("Input edge" in "Design as built").
     - ``tests/cases/chains/seven.v``, timed by ``nudge chains`` in CI; the side-by-side runs in
       "Design as built"; ``tests/test_edge.py``.
   * - Single nand2_4 stages with a rising output driven by a slow edge were 13 to 14 % fast on
       straight-ramp tables, and a chain alternating nand2_4 and inv_1 at high h could stack that
       error past the 10 % path bound.
     - open
     - The shaped edge removes the cause for the seven-stage chain. The slow-edge chain itself
       (six stages of inv_1 at h near 8 and nand2_4) is not built yet and comes with the hd
       buffers.
     - The slow-edge chain in ``tests/cases/chains/``, not yet written.
   * - Charge over the whole shaped edge made pins heavy: inv_1 A fall 2.389 fF, nand2_4 A fall
       9.396 fF and nor2_8 A fall 18.84 fF against same-delay capacitors of 1.946, 7.333 and
       14.82 fF (+22.8 to +28.1 %), tau +19.4 %, and every chain 2 to 7 % slow, because the
       edge's last 5 % takes 1.4 of its 20 to 80 % time while the output's Miller charge flows.
     - serious
     - The charge is taken from the start of the input edge to its 50 % crossing, over the voltage
       moved by then. The six pins of the second method then agree within 2.4 %.
     - The second method in ``nudge effort --playback`` in CI;
       ``tests/test_pincap.py::test_charge_window_ends_at_the_shaped_edges_own_crossing``.
   * - ngspice 45 in HSPICE mode stopped PWL-driven decks with ``Timestep too small`` at the stop
       time (inv_1 at 1.5 ns and 0.5 fF, stop 16.3163 ns; 4 of 48 random stop times).
     - medium
     - Every tran stop time is raised to a whole number of its largest step, which none of 248
       such stops failed.
     - ``tests/test_edge.py::test_stop_is_a_whole_number_of_steps``; every characterisation in CI.
   * - The pin capacitance taken to the 50 % crossing matches the driver's delay but not its slew,
       and STA uses one value for both. inv_1 driving nor2_8 A at 122.5 ps: the Liberty gives 17.06
       and 14.75 fF, the same-delay capacitors are 17.48 and 14.80 fF, the same-slew capacitors
       20.72 and 17.10 fF, so the driver's slew comes out 16.1 % (rise) and 9.6 % (fall) fast. In
       the chains 35 of 40 stage slews into a cell pin are below the bench (median -3.9 %, worst
       chain3 u2 -15.0 %).
     - medium
     - None in this change. The path bound judges delay, and every chain path holds 3.1 %. One
       capacitance per edge cannot hold both, and a window that splits the error would move the
       delay match that the second method holds to 2.4 %. A same-slew second method and bench
       slews in the chains report are the next step.
     - The reviewer's probe of inv_1 driving nor2_8 A; the path errors of ``nudge chains`` in CI.
   * - One polyline for both directions, the average of a rising and a falling inv_1 edge, makes a
       falling input slow: at the generator's own stage the polyline gives +4.9 % for a falling
       input and -1.6 % for a rising one against the real edge (tt), where a straight ramp gives
       -4.0 % and -3.4 %. No single polyline fits both directions (rising edge only +0.5 % and
       +9.3 %, falling only -4.0 % and +0.5 %).
     - medium
     - None in this change. signoff takes one waveform for both directions, so the blend is a
       compromise, and every chain path holds 3.1 %. Choosing the blend from replayed delays
       rather than averaging the times is left open.
     - The reviewer's replay of stages 5 and 6 of the generator's chain at tt and ss.
   * - The chain bench drives its input with the tables' own polyline, so the first stage of every
       chain agrees by construction in its input shape (u1 errors between -0.9 and +0.5 %).
     - minor
     - Kept, because the chain input stands for the input transition that OpenSTA is given, and the
       design's real driven edges are those of every later stage. "Design as built" says so.
     - The u1 rows of ``reports/chains_tt.md``.
   * - The stop time counts the whole polyline, 3.54 slews where a ramp took 1.67, at the fine
       output-slew step: the slowest seed row at tt goes from 19,699 to 40,790 steps, one two-row
       inv_1 deck from 1.73 to 2.89 s of CPU.
     - minor
     - None in this change; the characterise stage time in the README gives the cost. A stop from
       the input's 50 % crossing belongs to the work on sampling cost.
     - The characterise stage time of the CI run in the README.
   * - Figures of "Design as built" (reference slews, tau, the second-method margins, inv_1's
       capacitances and the output-capacitance fault's margins) still gave the straight-ramp values.
     - minor
     - Restated from the runs of this change, each naming its run, with the straight-ramp values
       beside them.
     - The text of "Design as built".
   * - Refusing p at or below zero in the table reader that the playback shares would stop the p_zero
       fault before any playback deck runs, so the fault would fail on a refused input and not on
       its numbers.
     - serious
     - The shared reader refuses only unusable rows (a value that is not finite, tau or C_in not
       positive, an unknown sense or edge). The calculator's own reading refuses g or p at or
       below zero.
     - The p_zero fault in signoff's run, caught by its le-miss message;
       ``tests/test_calc_inputs.py`` (p and g at and below zero, and the shared reader keeping p = 0).
   * - One launch per primary input made the cost inputs times instances (0.7 s for the launch loop
       alone on 100 chains of 100 stages, 64 s on 1,000 chains of 100). The SPEF check scanned a
       net's resistor list per node (fan-out 4,000: 3.0 s), and the written-pin search ran over the
       whole text per instance. The three chains have fan-out 1 and could show none of it.
     - serious
     - One forward pass from all inputs keeps the latest arrival per net and edge, and the worst
       path per output edge is reported, a named pair on request. The SPEF check maps nodes to
       resistors once per net, and the pins and lines come from one pass over the text.
     - ``make bench-calc`` with its reconvergent netlists;
       ``tests/test_calc_inputs.py::test_a_net_with_4000_sinks_is_checked_in_linear_steps``
       (counted in Python lines run, not seconds).
   * - Ten times OpenSTA could not be met on a 1,000-stage chain: OpenSTA takes 0.07 to 0.13 s, and
       importing ``nudge.calc`` alone took 1.9 s (0.77 s of it scikit-learn).
     - serious
     - The bound is on the cost per instance, (t(10,000) - t(1,000)) / 9,000 for both tools, with
       the start-up reported apart, and scikit-learn is imported only where surfaces are fitted.
     - ``make bench-calc`` and its README figures;
       ``tests/test_calc_inputs.py::test_calculator_imports_no_scikit_learn``.
   * - One timed run of each tool gave no stable ratio: OpenSTA on one 1,000-stage chain took 0.13,
       0.07 and 0.07 s in three runs on an idle machine.
     - minor
     - The least CPU time of five interleaved runs of each tool counts, with the spread reported.
     - ``make bench-calc``.
   * - A digest of the model file's bytes would refuse a table that is still consistent, because
       records of held-out points may be added to the model file after the table was derived.
     - minor
     - The digest covers a canonical form of what ``nudge effort`` reads: the corner, the surfaces,
       the written flags, the bounds and the pin capacitances.
     - ``tests/test_calc_inputs.py::test_digest_ignores_held_out_records_and_follows_what_effort_reads``.
   * - The slew passed on was that of the latest arrival. On a netlist where a later path with a sharp
       edge and an earlier one with a slow edge meet at nand2_4, the worst path to y came out 369.13 ps
       against 373.30 ps with ``--from b`` and 374.73 ps in OpenSTA; reconvergent netlists of the
       benchmark's generator ran up to 3.29 % below OpenSTA.
     - medium
     - Each net and edge keeps the largest slew apart from the latest arrival, and passes it on.
       ``make bench-calc`` compares the totals of every netlist, reconvergent ones too.
     - ``tests/test_calc_inputs.py::test_worst_path_carries_the_largest_slew_as_sta_does``;
       ``make bench-calc``.
   * - A SPEF total rounded more coarsely than its ``*CAP`` entries passed the sum check, and the
       calculator took the total (2.0 fF) where OpenSTA took the entries (2.4 fF), 2.5 % apart on the
       path.
     - medium
     - The load is the sum of the ``*CAP`` entries; the total only checks it.
     - ``tests/test_calc_inputs.py::test_load_is_the_sum_of_the_cap_entries_as_opensta_reads_it``.
   * - An escaped instance name (``\u2[0]``) got line 1 in every error, and a pin connected twice on
       it was no longer refused; two instances in one statement gave a wrong message.
     - medium
     - The text scan reads escaped names, and an instance whose statement it cannot find is refused
       by name.
     - ``tests/test_calc_inputs.py`` (the escaped name and two instances in one statement).
   * - Comment marks inside a string (``(* src = "rtl//chain.v:3" *)``) were blanked as comments, and
       a ``1'bx`` inside a comment was refused as a tie.
     - minor
     - Comments are found by a scan that steps over strings and escaped names, and the tie check
       reads the text without comments.
     - ``tests/test_calc_inputs.py`` (two attributes and a comment).
   * - The plain reader took an instance written before ``module`` into the module and accepted a
       name outside ASCII that verilog-parser refuses.
     - minor
     - Plain statements are read only between the module header and ``endmodule``, with ASCII
       names.
     - ``tests/test_calc_inputs.py`` (both files refused).
   * - A whole-number SPEF total from a writer that prints six significant digits (``%g``) was
       refused, and the digest left out the output capacitance, from which the table's ``c_out_ff``
       comes.
     - minor
     - A whole number counts to its sixth significant digit, ``0`` as exact, and the digest holds
       each cell's output capacitance.
     - ``tests/test_calc_inputs.py`` (the ``%g`` file and the digest).
   * - A pending row's arc cannot be checked before anything is simulated, because arcs come from
       the DC sweep; on a fresh clone CI would either fail a correct list or skip the check.
     - serious
     - Kind, cell, corner, pins and duplicates are checked before anything is simulated; the arc
       and sense of a ``miss:`` row against the recognised arcs after the sweep and before any
       sampling, held-out or playback deck, for the cells of the run.
     - ``tests/test_pending.py`` (a short name, a duplicate row, an unknown cell, a pin the cell
       lacks, an arc the cell lacks, the other sense), and in ``tests/test_characterise_cli.py``
       and ``tests/test_effort_cli.py`` the runs that stop before their first deck.
   * - A pending row with the short cell name (``miss:inv_1/tt/A-Y/negative_unate``), for a cell off
       the cell list, or written twice was never compared, so a listed miss that passed again would
       never be reported; a malformed row failed only after the library was written, naming no file.
     - serious
     - The strict reading above, with the file and line in every refusal.
     - ``tests/test_bad_input.py::test_a_bad_pending_row_stops_the_run_before_anything_is_simulated``
       (characterise, verify and effort) and the chains test beside it.
   * - ``characterise --cap 9 --held-out 100000`` printed nothing for 300 s at full CPU.
     - medium
     - ``--held-out`` takes at most 256 points an arc, one an interval of the largest regular
       table; the draw stops after 100 tries a point.
     - ``tests/test_bad_input.py::test_held_out_count_past_the_limit_is_refused``.
   * - A ``--build`` or ``--cache`` symbolic-link loop, a cache entry holding bytes that are not
       text, and ``ss = 5`` under ``[ci]`` ended in tracebacks; a cache entry that is a folder gave
       a raw ``[Errno 21]`` after its deck had been simulated.
     - medium
     - Loops are bad option values; a non-text entry is simulated again; an entry that can never
       be written stops the run before its deck; the cell list is checked against its form.
     - ``tests/test_bad_input.py`` (loops, the cell list) and ``tests/test_cache.py`` (entries).
   * - ``calc --out``, ``report-sampling --out`` and ``effort --report`` onto a hard link of an
       input overwrote the input, and the next characterise refused the build.
     - serious
     - Outputs are compared with inputs by ``os.path.samefile`` as well as by path.
     - ``tests/test_bad_input.py::test_an_output_hard_linked_to_an_input_is_refused``.
   * - A ``--build`` or output path longer than the system allows gave a raw ``[Errno 36]`` and
       exit 1.
     - minor
     - Such a path is a bad option value (exit 2).
     - ``tests/test_bad_input.py::test_a_path_longer_than_the_system_allows_is_a_bad_option_value``.
   * - ``nudge map`` on a Liberty whose path holds a space failed with "ABC script did not
       complete successfully": abc writes the path into its supergate library and splits it at
       the space when it reads it back.
     - medium
     - abc is handed a copy of such a Liberty in a temporary folder.
     - ``tests/test_input_files.py::test_map_reads_liberty_at_path_with_space``.
   * - A byte-order mark at the start of a Liberty or of the cell list gave parser messages
       ("found 'Generated'", "Invalid statement") that do not name the cause.
     - minor
     - Both are refused with a message naming the mark; OpenSTA and Yosys refuse such a Liberty
       too.
     - ``tests/test_input_files.py`` and ``tests/test_bad_input.py`` (the cell list).
   * - Deliberate bugs that the suite did not catch (seed 7321): a missing or repeated threshold
       attribute read as 0, the extract run folder made without its parents, the finite check of a
       Liberty row dropped, one run folder more than the worker count, deck templates left out of
       the code digest, and the first rerun numbered 0.
     - medium
     - A test for each, shown to fail with the bug applied to a copy of the code.
     - ``tests/test_reference.py``, ``tests/test_extract.py``, ``tests/test_liberty_read.py``,
       ``tests/test_runner.py``, ``tests/test_provenance.py`` and ``tests/test_measure.py``.
   * - Deliberate bugs that the suite did not catch (seed 6113): the pin-capacitance deck without
       the cell's ``.include``, ``extract --check`` on a matched cell, ``liberty.bilinear`` on a
       one-column table, the grid share on a negative surface, a slew just past the coarse-step
       limit, the reference report's "more are not listed" line at 20 and 21 entries, and the arc
       deck's delay levels. The farthest-node tie was already caught by three sampler tests; the
       nearest-point tie of the stop-time prediction was not, and has a test now.
     - medium
     - A test for each, shown to fail with the bug applied to a copy of the code.
     - ``tests/test_pincap.py``, ``tests/test_extract.py``, ``tests/test_liberty.py``,
       ``tests/test_heldout.py``, ``tests/test_rows.py``, ``tests/test_reference.py`` and
       ``tests/test_sampler.py``.
   * - A review's new seed finds a held-out miss. Listed, the next fixed-seed run passes it and
       ``nudge verify`` fails CI on a stale listing; unlisted, a known miss stays in the Liberty.
       The fixed seed also steers tuning, so the gate's points stop being unseen.
     - serious
     - Every held-out point that has ever missed goes into ``tests/cases/heldout/CORNER.toml`` and
       is simulated on every run beside the fixed-seed points; the arc stays out and listed until
       all pass. Tuning uses its own seed family (``nudge.tune``), which never gates.
     - ``tests/test_heldout_cases.py`` (a recorded miss keeps its arc out, the arc returns when the
       point passes, a new miss is recorded once); the case file in every CI run.
   * - A library run lists a miss on a cell outside the CI sample, or the sampler changes after the
       library was built, so CI either fails on every landing or never checks the row.
     - serious
     - The library record carries a digest of its inputs, and CI requires every library cell
       outside the sample to be pending as not rebuilt when the digest differs.
     - Not built yet: the library build (``make library`` and ``signoff/library.toml``) will carry
       the test with a changed input and an unlisted cell. The cells it builds stand on the pending
       list until then.
   * - The held-out gate ran at the full 5 % or 2 ps against our own decks, although 1.5 % or
       0.5 ps of that bound is kept for the differences between our decks and signoff's.
     - serious
     - The held-out and node gate is 3.5 % or 1.5 ps, and the stop rule's own clauses hold the
       surrogate to 2.5 % or 1 ps at the nodes and between them.
     - ``tests/test_judge.py::test_arc_misses_just_past_the_bound`` (both limits, both sides) and
       ``tests/test_heldout.py``; the CI sample characterised under the new gate.
   * - Two input edges in one transient save little, and a first edge cut short would shift the
       second without a missing crossing.
     - minor
     - Each input edge keeps its own transient; the saving has to come from points.
     - The side-by-side cost run in ``reports/sampling_tt.md``.
   * - The 1-against-2-worker check covered only inv_1 and nand2_4, one state an arc and no
       non-unate arc.
     - minor
     - mux2i_1 joins the empty-cache comparison.
     - The identity stage of CI (``.ci/identity``).
   * - With the earlier stop rule nand2_4 A to Y stopped at the cap 1.03 times the new gate off at
       a sampled node (1.53 ps at a 33.5 ps delay; the CI run of 93c676d measured 1.53 ps too), and
       seven arcs stopped at the cap with a clause unmet.
     - serious
     - Knots grow to four on each axis, the change clause's limit is 0.45 of the surrogate's share
       and the cap is 96 points; every arc of the CI sample then meets all three clauses in the
       dense-grid replay (worst 0.34 times the gate at the tuning points, 0.28 times at the
       sampled nodes, 0.38 times at the free nodes).
     - ``make tune`` on the CI sample; the CI sample's characterisation on every landing.
   * - With the change clause at the full share, fa_1 A to SUM met the stop rule at 73 points while
       its surrogate sat 3.98 % (1.14 times the gate) off ngspice at 1.5 ns and 25.9 fF, a free
       node; its eight held-out points all lay at or below 0.486 ns.
     - medium
     - The change clause's limit is 0.45 of the share; the point is a recorded case in the tt case
       file, simulated on every run.
     - ``tests/cases/heldout/tt.toml``; ``make tune``, which now judges every free node.
   * - The stop rule did not hold the surrogate to its share between nodes: judged at every free
       node, five of 18 arcs were 1.06 to 1.59 times the share with the rule met, and the tuning
       judged only 16 points and the sampled nodes.
     - medium
     - The tuning judges every free node of the dense grid, and the adopted limit keeps the
       surrogate within 0.53 of its share there.
     - ``python -m nudge.tune`` (its free-node column).
   * - The case file of a corner without a CI sample could be deleted, and its recorded cases
       vanished without an error.
     - medium
     - Every corner's case file must exist; an empty ``ss.toml`` is committed.
     - ``tests/test_heldout_cases.py::test_the_case_file_of_every_corner_must_exist``.
   * - ``--cases`` replaced the default case file without a trace in the run's records.
     - minor
     - The option is written into the run line of the summary, the Liberty comment and every
       recorded case. A kept cell judged against another case file is not refused.
     - ``tests/test_heldout_cases.py`` (the run lines with ``--cases``).
   * - A leverage decision of fa_1 CIN to COUT sat 3e-12 from its threshold (1 - 1e-9) in one
       round; five factorisations agreed to about 1e-15, and that round was saturated through
       another surface anyway.
     - minor
     - None; the decision records of two BLAS kernels are compared on every landing.
     - The kernel stage of CI.
   * - Eight log-uniform held-out points miss the last of 16 slew intervals about 60 % of the time
       ((15/16) to the 8th), and the worst errors sit at the range's edges. Reasoned, not run.
     - medium
     - None in the gate's draw; the dense-grid tuning judges every node of the CI sample, and a
       miss found anywhere becomes a recorded case.
     - ``make tune``.
   * - The architecture asked for cost per state beside the earlier sampler, with half as the
       target.
     - minor
     - Both runs with an empty cache and the same worker count, measured by ``time -v``.
     - ``reports/sampling_tt.md``, side-by-side section.
   * - The design first put ``unlike_kit`` on the ss corner. signoff refuses it in the project's
       configuration and, in the locked file, it removes the ss kit comparison; the measured ss
       medians were far beyond 10 %.
     - serious
     - The kit median stays a gate at ss. The six first cells were characterised at ss in full
       (every arc within the held-out and node gate, signoff's arcs check 191 of 191) and measured
       against the kit: 11.617 % by median over 27,748 entries, our tables faster in every class
       (cell_fall of the negative-unate arcs 21.48 %). The comparison library on the kit's SPICE
       netlists sits at 22.96 %, further in every class. ss is left out of both configurations and
       stands in the pending list with each class's median and the schematic figure.
     - The ss library run (``reports/library_ss.md``, ``reports/reference_ss.md``); the rows
       ``effort:liberty:ss/present`` and ``library:liberty:ss/present``, whose quoted median
       ``nudge library --check`` compares with the record.
   * - A library run lists a miss outside the CI sample, or the sampler changes after the library
       was built, and the record describes code that no longer exists.
     - serious
     - The record carries a digest of its inputs, which CI recomputes; while it differs, every
       written cell outside the sample must stand as not rebuilt, and CI fails otherwise.
     - ``tests/test_library.py`` (a changed input with an unlisted cell fails, an unchanged input
       passes, on records and on the command line); the library stage of CI.
   * - The design's reason for the ss shift said tt sits within 4 to 6 %, where its own table
       gives inv_1 extracted 25.1 % on cell_rise.
     - minor
     - Both corners' reports give the per-class figures in the same layout, with a signed median
       beside each class.
     - ``reports/reference_tt.md`` and ``reports/reference_ss.md``, section By table and timing
       sense.
   * - ``make library CELLS=...`` was named but not defined.
     - minor
     - ``CELLS``, ``GROUP`` and ``NETLIST`` are defined for the library target.
     - The README's table of make variables.
   * - The design asked for a library cell that is not rebuilt to stand as
       ``library:liberty:CELL/CORNER/present``. The cell is still in the library's Liberty, so
       signoff finds nothing failing under that row and fails it ("nothing fails under the pending
       row ... remove the row", seen with ``signoff run signoff/library.toml`` on such a list), and
       the next library run would fail until it went. A per-cell row of a corner with no lib fails
       the same way.
     - serious
     - A cell not rebuilt stands as ``not-rebuilt:CELL/CORNER``, a row only the project reads, and
       no such row may stand while the digest is equal. A library run compares the ``library:``
       rows of its own cells with what it wrote and stops before signoff, naming each to add or
       remove. While a corner is out, its corner row stands for every cell.
     - ``tests/test_library.py`` (the not-rebuilt rows, the rows of a run's own cells).
   * - If the library's ss median came within 10 %, ss would enter ``signoff/effort.toml``, but the
       CI sample's own ss median decides there: inv_1 alone measured 20.07 %, so CI would fail on
       every landing. The six cells in CI at ss would cost about 23 minutes on two cores.
     - serious
     - None now, since ss is out. The rule for entering is written down in "Design as built",
       section The second corner, with the per-cell ss medians.
     - Not covered by a test; a reason for none.
   * - The CI ss Liberty of inv_1 alone could be read by neither Yosys (abc needs three functions)
       nor OpenSTA in CI, and a ``make map`` after ``make characterise CORNER=ss`` failed.
     - serious
     - The ss sample is inv_1, nor2_8 and nand2_4, which map the small design (48 cells, proved
       equal); CI maps both Liberty files and runs signoff's liberty and arcs checks on the ss
       sample.
     - The characterise-ss, map and sample-ss stages of CI.
   * - The corner row quotes figures that no check reads, so a corner that came within the limit,
       or a row quoting an old median, would stand unnoticed.
     - serious
     - The corner row must quote first the median its record measured, and a corner whose median is
       within the limit may not stay out; the library run and CI both check it.
     - ``tests/test_library.py::test_the_corner_row_quotes_the_measured_median_over_the_limit``
       (10.00, 10.01, 9.99 and a figure off by 0.01).
   * - The comparison library was dropped without a word when it was missing, could be of older
       code, and is judged by signoff as plain netlists (limit 25 %); signoff's figure for it was not
       read (its name carries ``plain``).
     - serious
     - The ss report stops when the second library is missing, holds other cells or was made from
       other code, kit or options; only its median is compared; the figure is read by its name.
     - ``tests/test_library.py`` (missing, other code, other cells); ``tests/test_reference.py``
       (the second library beside ours, its three files together, other arcs, a missing figure).
   * - The measurement configurations name their cells one by one, and signoff judges only the cells
       listed, so after a new group the measured median would describe part of the library.
     - serious
     - The library run stops when a configuration's cells differ from its Liberty's, and adds
       signoff's liberty check, which fails on an unlisted cell.
     - ``tests/test_library.py::test_a_measurement_configuration_lists_the_cells_of_its_liberty``.
   * - The ss record carried the verdict of the whole library configuration, and on a fresh clone
       an ss run failed because the tt library was not built.
     - minor
     - The record says that the verdict covers every corner of the configuration, and the README
       says to build tt first.
     - The Signoff section of both records.
   * - Rebuilding one cell to compare its digest overwrote the record with a one-row record.
       Reasoned, not run.
     - minor
     - A run whose library holds fewer cells than the committed record leaves the record alone,
       neither plays back nor signs off, and compares each cell's digest with the committed one
       (the effort playback's second methods need nand2_4 and nor2_8, so a one-cell library could
       not be played back anyway).
     - ``tests/test_library.py::test_a_smaller_rebuild_is_compared_cell_by_cell``; inv_1 rebuilt
       alone into an empty library folder gave the cell group digest of ``reports/library_tt.md``.
   * - The digest leaves out ``signoff/library.toml`` and the signoff version, hashes untracked
       modules under ``nudge/``, and covers modules that cannot move the tables.
     - minor
     - ``signoff/library.toml`` is now a part of the digest. The signoff version is not (CI runs
       the same signoff), untracked modules count (CI runs on a clean checkout), and a change to any
       module asks for a rebuild, which then takes every deck from the cache.
     - Not covered.
   * - Held-out decks are cached like any deck, so a second run takes them from the cache instead
       of simulating them afresh, as the design asks. Found while writing the library build.
     - minor
     - None yet; the points are the fixed-seed points and a cached result is the same deck's
       ngspice output.
     - Not covered.
   * - With the ss sample of three cells, the CI run of 1d20cf8 took 2,650 s of the 2,700 allowed
       (characterise 1,371 s, identity 490 s, characterise-ss 273 s).
     - serious
     - The identity check takes the CI build, made with two workers and an empty cache, as its
       two-worker side: the three cells of its model file are written out again and compared byte
       for byte with a one-worker run of inv_1, nand2_4 and mux2i_1, which goes beside the ss sample
       on the other core (``.ci/alongside``).
     - The ss-and-identity stage of CI, with its time in the README's stage table.
   * - In the first form of that change only the three cell groups were compared, so a CI Liberty
       with its cells reordered or a table template removed passed (shown on files of the CI run of
       1d20cf8); a time-out of the stage left both runs going and never printed the identity log; a
       used checkout or ``NUDGE_BUILD`` made the check fail or read a stale build. Found by a
       review of the change by a reviewer who saw the specification, the design and "Design as
       built".
     - serious
     - The whole three-cell Liberty is compared after writing the two-worker model file out again;
       each side of the stage runs in its own process group and a time-out stops both and prints the
       log; the guard also wants simulated decks and no kept cell; ``.ci/run`` refuses a used
       checkout at once.
     - The ss-and-identity stage of CI; the check run on the files of the CI run of 1d20cf8.
