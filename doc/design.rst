Design as built
===============

The flow follows the project's design document: Magic and netgen re-extract the cells, a DC
sweep of the extracted netlist gives functions, arcs and side states, an active sampler per
arc fits a quadratic spline in log-log space, held-out points are re-simulated, and the
Liberty is filled from the surrogate. This page records where the built flow differs from
that document or settles what it left open. A reviewer who saw only the specification, the
design and this page worked cases through these changes, and the findings are rows of the
design review table.

Liberty table grid
------------------

Tables start as 8 x 8 log-spaced grids over the kit's index range and grow, one point per
axis at a time, up to 17 x 17 until bilinear interpolation at the middle of every interval
agrees with the surrogate within 1 % or 0.5 ps. The same test is also made at the middle of
every interval along each axis alone, on the grid lines.

At 17 x 17 the rule was still not met on the first cells. inv_1 A to Y, with its input rising
at slow slews and light loads, misses the surrogate by 0.97 ps at the middle of one interval
(1.9 times the 0.5 ps share, in the surrogate of a ``nudge characterise`` run of inv_1 and nand2_4 at tt), because the delay there bends from +35 ps to -22 ps within the
last few slew intervals. Past 17 points, the flow therefore splits only the intervals that
still miss, at their log-space middle, on the axis where the miss is, worst first, until the
rule is met or an axis holds 32 points. A table is then larger than the sampler's 17 x 17
candidate grid, which is harmless, because table nodes are filled from the surrogate and never
need to be sampled nodes. inv_1 and nand2_4 end at 20 to 24 points per axis. A table still over
its share at 32 points is a miss of its arc and sense like any held-out miss: the arc is left
out of the Liberty and must stand on the pending list with the grid figure.

Surrogate basis
---------------

The spline basis of each axis is scikit-learn's ``SplineTransformer`` of degree 2 with the
breakpoints given explicitly (both ends and the evenly spaced interior knots). Inside the
range it spans exactly the quadratic splines on those knots, so the fit is the design's.
The transformer extends the knot vector past each end by the boundary spacing instead of
repeating the end knots, so the model file stores the full knot vectors beside the
breakpoints, and any B-spline code rebuilds the surface from it. The held-out check judges the
surfaces as rebuilt from the model file's text.
Leverage 1 is judged on the sampled rows without the penalty. A point has leverage 1 there
when leaving it out lowers the rank of the rows, and its LOO error is then undefined and counts
as infinite. While the rows are short of full rank every point counts. The penalised
leverage cannot tell these points apart. The review of this change replayed every round's fits
of a ``nudge characterise`` run of inv_1 and nand2_4 at tt (before this rule) and found, with the
1e-8 penalty, interpolating points between 1 - 1.7e-5 and 1 - 2.2e-6 and a point that does not
interpolate at 1 - 1.15e-6 (nand2_4 A to Y, 33 points). In a made-up 1-knot case a point that
alone reaches one basis function with a weight of 6e-5 sits near 0.3. Rank and leverage use fixed margins (a singular value below 1e-9 of the
largest is zero, a leverage above 1 - 1e-9 is 1), because in exact arithmetic these are zero
and one, and the last-bit differences between kernels are near 1e-16.

Every fit is a QR factorisation of the sampled rows stacked on the penalty rows (the second
differences of the coefficient grid along each axis, scaled by the square root of the
penalty). The coefficients come from the triangular factor, the leverage of a point is the
squared norm of its row of Q, and the influence of the fitted points on a candidate is solved
through the same factor. The normal equations are never formed. BLAS runs on one thread for
the whole process (threadpoolctl, set when the surrogate module loads).

Sampler decisions
-----------------

While any surface of an arc has a point of leverage 1, the leave-one-out error is undefined,
and so is the predicted change at a candidate. The sampler then scores each candidate by its
squared distance in grid steps to the nearest sampled point. That is an integer, so candidates
that the seed's symmetry makes equal are exactly equal and fall to the slew index, then the
load index. After the 3 x 3 seed this picks the four cell middles, (4, 4), (4, 12), (12, 4)
and (12, 12). An earlier build scored these candidates by the variance of the fit, where
mirror-image candidates differ only in the last bits, and the kernel decided between them.
For the same reason a stop time taken from the nearest measured point finds that point in
whole grid steps when the row is a grid node.

Once every fit has spare rows, a candidate's score is its predicted leave-one-out change over
its point bound, the largest over the arc's surfaces. These scores come from measured values
and tie only by chance.

The last of each round's four picks is not scored. It is the free node farthest, in whole grid
steps, from every sampled point and from the round's other picks, with ties to the lower slew
index, then load index, and like every pick of a round it keeps more than one grid step from
the others. A short round near the cap also ends with its farthest pick (with room for one point
that is the only pick), and a round whose free nodes all touch its picks ends short. The LOO change stays small in a gap whose neighbours fit well, so picks
by score alone can leave such a gap empty until the cap. In a six-cell run at tt that is what
happened to mux2i_1 A0 to Y: the sampler put no point between slews of 0.59 and 1.1 ns and loads
of 8 and 15 fF, the eight held-out points fell elsewhere, and the surrogate missed ngspice there
by up to 1.60 times the bound, which signoff's arcs check found at one table node. A 33 x 33
ngspice grid of that arc (both states and edges, 4,356 transients through our decks, run by a
probe script that is not part of the project) found 98 surface values over the bound, out of the
eight delay and slew surfaces of that run. With the farthest-node pick and the same 64-point cap,
the same grid found none, the worst at 0.72 times the bound. A second reading of the change
repeated the probe with its own script and found 101 values over the bound at 42 grid points
before the change and none after it (worst 0.73 times the bound on the surrogate, 0.62 times on
the written table). The cost is one of four picks a round that no longer follows the score.

The model file records every decision of each arc: per round the point count, the knot count,
whether a knot was added, whether the stop rule held, whether the fits were saturated, the
dropped rows per surface and the picks. It also holds the written tables at full precision
with their axes and size. ``nudge compare-models`` compares two model files: the decisions,
table sizes, written flags and counts of negative delays must be equal, and every table value,
axis value and pin capacitance within 1e-6 relative. Every surface of every state (which the
calculator reads, although only the slowest state reaches the tables) is compared at the
table's nodes as exp of its spline, the fitted quantity, which stays positive where a delay
crosses zero. The coefficients themselves are not compared, because they can move more than
the values they produce. A model file without cells, arcs, a decision record with its picks,
table values or surfaces is refused rather than compared, and CI checks that each file holds
the cells its run characterised. CI characterises
the CI sample a second time with ``OPENBLAS_CORETYPE`` set to another kernel type and numpy's
dispatch held to its baseline, from the same cache, and fails on the first difference.

Stop rule and knots
-------------------

The held-out points and every sampled node are judged against 3.5 % or 1.5 ps, whichever is
larger: the surrogate's and the table's shares of the specification's point bound. The other
1.5 % or 0.5 ps belongs to the differences between our decks and signoff's, which
``nudge budget`` measures.

The sampler stops when three clauses hold on every surface of the arc. The first is the
specification's: the largest leave-one-out residual at most 2 % of the surface's peak. The second
asks the fit to lie within 2.5 % or 1 ps of every sampled value, and the third asks that leaving
any one sampled point out moves the prediction at no free node of the candidate grid by more than
0.45 of 2.5 % or 1 ps there. The last two hold the surrogate to its share where it is judged, at
the nodes and between them. They replace the earlier clause that asked every point's own
leave-one-out residual to be within 2.5 % or 1 ps. That residual is an extrapolation at the edge
of the range, larger than anything the written table shows, and it held most arcs at the cap.
While the specification's clause fails, the first pick of a round is the free node nearest the
sampled point with the worst leave-one-out residual over its limit, which pins the corner that
the clause is about. Knots grow up to four on each axis, and the cap is 96 points.

We chose these rules on a dense grid, apart from the gate. ``python -m nudge.tune --simulate``
simulated every node of the 17 x 17 candidate grid of every arc of the CI sample at tt (with stop
times from the model file of a CI-sample build), and 16 points an arc of tuning family 1, whose
seed the gate never draws (330 decks). The sampler is then replayed on those values, and each
replay is judged at the tuning points, at its sampled nodes and at every free node of the grid
(about 200 an arc). Replaying the earlier rules shows which clause held each arc at the cap, with
the ratio of each clause to its limit at the last round:

.. list-table::
   :header-rows: 1

   * - Arc at the 64-point cap
     - Specification's clause
     - Per-point clause
   * - nor2_8 B to Y
     - 0.59
     - 1.23
   * - nand2_4 A to Y
     - 0.67
     - 2.72
   * - nand2_4 B to Y
     - 1.31
     - 1.54
   * - a22oi_2 B1 to Y
     - 0.73
     - 1.13
   * - a22oi_2 B2 to Y
     - 0.96
     - 1.09
   * - fa_1 A to COUT
     - 1.08
     - 0.86
   * - fa_1 B to COUT
     - 1.08
     - 0.86

The specification's clause alone holds two arcs, so no per-point clause could let every arc stop
within three knots. The same replay showed that the earlier rules leave nand2_4 A to Y 1.03 times
the new gate off at a sampled node (1.53 ps at a 33.5 ps delay), which the CI run of 93c676d
measured too. The variants we replayed, each judged at every free node:

.. list-table::
   :header-rows: 1

   * - Knots at most, cap, change limit
     - Points an arc, median
     - Arcs at the cap
     - Worst free node, times the gate
     - Surrogate off the sampled nodes, times its share
   * - 3, 64, earlier rule
     - 61
     - 7
     - not judged
     - not judged
   * - 3, 80, 0.5
     - 69
     - 2
     - 0.73
     - 1.02
   * - 4, 80, 1.0
     - 73
     - 0
     - 1.14
     - 1.59
   * - 4, 96, 0.5
     - 81
     - 0
     - 0.73
     - 1.02
   * - 4, 96, 0.45 (adopted)
     - 85
     - 0
     - 0.38
     - 0.53

With the change limit at the full share, fa_1 A to SUM stopped at 73 points while its surrogate
sat 3.98 % (1.14 times the gate) off ngspice at 1.5 ns and 25.9 fF, a free node that none of its
eight held-out points came near, because they fall in the last slew interval only about 40 % of
the time. That point is now a recorded case in the tt case file, so every run simulates it. At
0.5, fa_1 A to COUT still stopped with three knots 1.02 times its share off at one free node. At
0.45 every arc of the CI sample stops by the rule in the replay, between 81 and 93 points, with the worst
surrogate or table error 0.34 times the gate at the tuning points, 0.28 times at the sampled nodes
and 0.38 times at the free nodes, and the surrogate within 0.53 of its share everywhere on the
grid. The third clause is a prediction, not a bound: it stood between 0.54 and 0.95 of its limit
at the last round.

How few coefficients could do was measured too, by fitting each surface to all 289 nodes and
judging it at the tuning points against 2.5 % or 1 ps. Two evenly spaced knots on each axis (25
coefficients) reach 0.85 of it at worst and three reach 0.78, so the basis is not what costs
points. Knots placed closer at either end of an axis did no better (0.71 to 0.76 with three).
What costs points is confidence between the nodes: the specification's clause at the corners of
the range, where a left-out corner point is an extrapolation, and a change clause tight enough
that the surrogate holds its share at every free node. An arc needs four knots and the spare rows
behind them before both hold, which is why the points per arc went up rather than down.

Two characterisations of the CI sample ran side by side on this machine, the commit before this
change (570923e) and this one (3319475), at the same time with three workers each and empty caches (the sampling
report's side-by-side section). The median went from 64 to 85 points an arc, no arc stopped at the
cap against eight before, and the CPU time per side state went from 45.9 to 54.0 s, 1.18 times.
The target of half the cost is not met. The fixed seed's held-out points measured at most 0.26
times the gate and the sampled nodes 0.27 times (0.54 and 1.02 times before, fa_1 A to SUM and
nand2_4 A to Y).
In the fresh-clone CI run of f099623 the kit median at tt came out at 6.383 % (6.342 % before the
change, 10 % allowed), signoff's arcs check passed all 191 items and its sampler fault was still
caught.

Non-physical rows and negative delays
-------------------------------------

No delay row is dropped. A negative 50 % delay is fitted like any other and counted in the
summary as a negative delay kept. An output crossing at or before the start of the input ramp
(a ramp-start delay d + s/1.2 at or below zero) is a measurement error: the row is rerun once
with four times the stop time and a second such crossing stops the run with the deck's name.

A slew row is dropped when it is lower than the slew at the nearest smaller kept load on the
same input slew, so that slews 1.0, 0.5 and 0.8 (in load order) drop both the 0.5 and the 0.8.
The rule only sees falling slews: a high outlier at a middle load is kept and drops the good
row above it. That case is a listed expected failure in ``tests/test_sampler.py``. Both rows
are still judged as sampled nodes, so an outlier that the table cannot follow shows as a miss.

Stop time and step
------------------

Each transient runs to the ramp end plus four times the predicted delay and output slew, with
a largest step of one twentieth of the predicted output slew. The linear input ramp needs no
step of its own, because it is exact between its breakpoints. A step tied to the input ramp is
far too coarse: with a 2.5 ns ramp and a 140 ps output edge it moved inv_1's fall slew at 1.5 ns
and 0.5 fF from 142 ps to 195 ps (ngspice at tt on the extracted netlist, both runs made while
the step rule was chosen).

Before anything is measured (the seed round), the stop time assumes a weak 20 kOhm driver and
the step a strong 2 kOhm one. Because any prediction can be wrong, every row whose measured
output slew spans fewer than ten steps is rerun once with the step at a twentieth of that
slew. A measure that finds no crossing is rerun once with four times the stop time, and a
second miss stops the run.

Input edge
----------

Every deck that stands for a table point drives its input with the polyline of
``decks/edge.toml``: sampling, held-out points and nodes, pin capacitance, the logical-effort
playback and its second simulations, our side of ``nudge budget``, and the chain input of the
chain benches. ``nudge edge`` makes the polyline from a chain of six inv_1 stages at tt, each
driving the next stage and three more inv_1 gates (each of those loaded with 10 fF), behind a
50 ps ramp. It takes the times at which stage 4's rising output and stage 5's falling output cross
1, 2, 5, 10, 15, 20, 30 to 80, 85, 90, 95, 98 and 99 % of the swing, scales each edge to a unit
20 to 80 % time, sets the two on each other at 50 % and averages them share by share. The
polyline starts one interval of its first two levels before 1 % and ends one interval of its last
two after 99 %. The two simulated edges differ: the rising one takes 0.93 of its 20 to 80 % time
to go from 80 to 95 %, the falling one 0.44, and the polyline 0.69, where a linear ramp takes 0.25
(``nudge edge`` run of this change). Signoff takes one waveform for both directions, so a
falling input is the mirror of the same polyline.

A deck scales the polyline in time so that its time between the kit's slew thresholds is the
table's input slew times ``slew_derate_from_library``. Delay runs from the input's own 50 %
crossing, which comes 0.94 slews after the edge starts (0.83 for a ramp), and the surrogate's
delay offset is that lead. The stop time counts the whole polyline, 3.54 slews long where a ramp
is 1.67. ``--edge linear`` keeps the straight ramp for comparison and writes the PULSE source
that the decks always had. The model file records the edge, each cell's record names it, and
every later command drives the edge that the model file was made with. The chain benches drive their
input with the same polyline, because the chain input stands for the input transition that
OpenSTA is given. Every later stage sees the real edge of the stage before it, so the first
stage of a chain agrees with the tables by construction in its input shape.

Side by side, every chain was timed on three builds of the CI sample at tt, each made by
``nudge characterise``, ``nudge effort --playback`` and ``nudge chains`` on this machine: a
straight ramp with the charge taken over the ramp (the method before this change, whose decks are
byte for byte those of the previous commit), a straight ramp with the charge taken to the 50 %
crossing (``--edge linear`` of this change, ``reports/chains_tt_linear.md``), and the shaped edge
(``reports/chains_tt.md``). Path errors against each build's bench, in %:

.. list-table::
   :header-rows: 1

   * - Chain
     - Input
     - Ramp, surrogate
     - Ramp, OpenSTA
     - Ramp, LE
     - Ramp to 50 %, surrogate
     - Ramp to 50 %, OpenSTA
     - Ramp to 50 %, LE
     - Shaped, surrogate
     - Shaped, OpenSTA
     - Shaped, LE
   * - chain1
     - rise
     - -1.9
     - -2.0
     - -8.5
     - -3.8
     - -4.0
     - -10.3
     - +0.9
     - +0.7
     - -4.8
   * - chain1
     - fall
     - -5.6
     - -5.6
     - -4.1
     - -8.2
     - -8.2
     - -6.5
     - -1.4
     - -1.5
     - -0.5
   * - chain2
     - rise
     - -1.0
     - -1.2
     - -10.9
     - -2.7
     - -2.8
     - -12.4
     - +0.3
     - +0.2
     - -8.7
   * - chain2
     - fall
     - -3.8
     - -3.7
     - -5.8
     - -7.2
     - -7.2
     - -8.7
     - -1.1
     - -1.2
     - -3.3
   * - chain3
     - rise
     - -1.1
     - -1.1
     - -9.8
     - -4.0
     - -4.0
     - -12.2
     - -0.7
     - -0.5
     - -8.2
   * - chain3
     - fall
     - -1.5
     - -1.5
     - -9.2
     - -5.1
     - -5.1
     - -12.5
     - -2.0
     - -2.0
     - -9.3
   * - seven
     - rise
     - -1.5
     - -1.6
     - -10.4
     - -2.6
     - -2.7
     - -11.7
     - +1.4
     - +1.3
     - -6.7
   * - seven
     - fall
     - -10.5
     - -10.4
     - -7.1
     - -12.4
     - -12.3
     - -9.2
     - -3.0
     - -3.1
     - -2.0

Both straight-ramp builds miss the 10 % bound on the seven-stage chain's falling input, and the
shaped edge brings every chain within 3.1 % for the surrogate and OpenSTA and within 9.3 % for
logical effort. The lighter pins of the new charge window make the ramp tables faster still,
which shows that the charge over the whole ramp had hidden part of the ramp's error. The benches
differ by up to 12 ps between builds, because each drives its chain input with its own edge at
its own reference slew (rising and falling input: 108.1 and 53.3 ps for the first build, 106.4
and 50.9 ps for the second, 112.8 and 57.6 ps with the shaped edge).

Against the kit's tables the tt median moved from 5.934 % (the ramp, ``reports/reference_tt.md``
of 5a091c5) to 6.342 % with the shaped edge (the fresh-clone CI run of 93c676d), within the
specification's 10 %. The per-class histograms are in ``reports/reference_tt.md``. The held-out
worst of the CI sample fell from 0.84 to 0.38 times the bound (the first and the third of the
builds above), and in the CI run of 93c676d signoff's arcs check passes all 191 items with its ``[models]
waveform``. ``nudge budget`` finds our decks within 0.36 % of signoff's at its three points
(``reports/budget_tt.md`` of that run), so the two scale the polyline alike.

The stop time of every transient is raised to a whole number of its largest step. With the
polyline, ngspice 45 in HSPICE mode stopped a deck with ``Timestep too small`` at the stop time:
on one inv_1 row at 1.5 ns and 0.5 fF, 4 of 48 stop times drawn between 8 and 20 ns failed and
none of 248 whole multiples of the 0.4 ps step (probe runs of this change). A PULSE source
passed at the first stop time that failed, and only that one was tried.

Runs and rows
-------------

A failed ``meas`` makes ngspice 45 print ``Error: measure  NAME  trig(TARG) : out of interval``
(or ``trig(TRIG)``), and the echo after it prints an empty word and ``Error: &NAME: no such
variable.``. Those two lines, matched exactly, are the only error lines a deck may print, and
an empty value counts as no crossing only when its own measure was reported failed. Every
other error line fails the deck, including ``Error: no such device or model name``, after which
ngspice exits 0. A row with the wrong number of values, a word that is no finite number, a
repeated or missing row index fails the deck with its name and the line. Output is cached only
after it parses. A failed deck and its log are copied to ``build/failed/`` under the job's name
and the hash of the deck, so the next run does not overwrite them, and the message names the
netlist and quotes ngspice's first error line.

A cache entry that does not parse, or holds bytes that are not text, is simulated again and
written afresh. An entry that is a folder, a cache folder that is a file, or an entry that cannot
be read stops the run with the entry's path when its deck comes up, before that deck is simulated,
because the result could never be stored there (the earlier decks are in the cache by then).

Run folders and interrupts
--------------------------

A runner makes its run folders as workers first need them, never more than the worker count, so
``--workers`` costs nothing before a deck runs. The count is refused above four workers a core:
each worker runs one single-threaded ngspice, so more would only queue.

Ctrl-C reaches ngspice and nudge together. ngspice 45 either dies of the signal or exits 130,
depending on when the signal comes (a SIGINT to a shell-started deck gave 130, and in the review's
eight trials on real decks it always died of the signal), and nudge's handler stops every runner
before the KeyboardInterrupt unwinds. A runner that is stopped starts no further deck, and a deck
that ends with exit 130 or a signal, or fails while its runner is stopped, is an interruption: it
is not filed under ``build/failed/`` and not cached. A deck that finished before the stop is cached
as usual, so the same command resumes from it. The exit code alone is not enough, because ngspice
can exit 1 on its own, and the handler alone is not enough, because a worker thread can see
ngspice's exit before the main thread runs the handler.

Every command that writes into a build folder holds a lock on it (``BUILD/.lock``, taken without
waiting) for as long as it runs, so a second run on the same folder is refused with the first
run's process number instead of reading a library that is about to change or sharing its run
folders.

Adding cells to a build
-----------------------

A ``nudge characterise`` run on some cells adds them to the library of its build folder. The model
file of the earlier run is read and checked before anything is simulated, its cells that this
run does not name are kept as they are, and the model file, the Liberty and the summary are
written with every cell in the order of the cell list. The Liberty's comment line names the cells
kept. Because every table comes from the model file, the Liberty of a build that gained its cells
in two runs is byte for byte the one a single run writes, apart from that comment line (checked
on the CI sample: inv_1 characterised alone into a build of the six first cells gave the same
Liberty body and model file, from the cache). A model file or summary that cannot be read, or a
Liberty without its model file, stops the run before any deck, because writing over it would
lose the cells it holds.

A cell is kept only when it was made from this run's inputs. The model file records for each cell
a digest of the code, deck templates and lock file, a digest of the kit's model files (followed
through every include), Liberty and LEF, the digest of its extracted netlist, the ngspice version,
``--cap`` and ``--held-out``. A kept cell whose record differs from this run's stops the run before
any deck, naming the parts that differ, so a library never mixes cells made by two versions of
the flow. Naming such a cell characterises it again, and the decks that did not change come from
the cache. The misses that the model file records for a kept cell are compared with the pending
list on every run, like the misses of the cells just characterised. The model file, Liberty and
summary are written under temporary names and take their own names together with Ctrl-C held
off, so an interrupt never leaves them from two runs. The signoff fault that patches the sampler
runs on a copy whose build was made without the patch, so ``make fault-model`` removes those
files before it characterises. For the same reason the fault that forces p to zero removes the
copied effort table before its playback, since the patch changes every derived row.

``nudge effort`` works the same way on the effort table. Rows of cells that a run does not name
are kept with their playback columns, but only while the model file still gives exactly those
rows; otherwise the run stops before any playback.

Reading our own files
---------------------

Every reader of the model file (calc, effort, chains, verify, compare-models, and characterise
for the cells it keeps) takes it through one schema check, which names the first wrong field by
its path, for example ``cells[0] (sky130_fd_sc_hd__inv_1) arcs[0] (A-Y) surfaces[2]
coefficients[4]``. Besides types and shapes it checks that every surface's exponential is finite
and positive on a 5 x 5 grid over the arc's bounds, since coefficients that are numbers can still
overflow. Every reader of a Liberty (map, chains, report-reference) takes it through one strict
reader first: each table's rows and columns must match its indices and hold finite numbers, every
template named must exist, every output's function must parse and name inputs of the cell, and
every related pin must be an input, and no cell, pin or timing group (by related pin, sense, type
and condition) may appear twice. A fault is reported with its line where the source text
confirms the place, and with the cell, pin, arc and table in every case. Yosys would otherwise map
a Liberty whose table holds a word, and abc fails on a missing row with only its status code.

A Liberty that starts with a UTF-8 byte-order mark is refused with a message that says so, by the
strict reader and by the kit header reader, because OpenSTA 3.1.0 (``syntax error`` on line 1) and
Yosys 0.69 (``Unexpected token: \357``) both stop on it. The cell list is refused for the same mark,
and is checked against its form before anything runs: every group has a name and a list of cells,
no cell is in two groups, and each ``[ci]`` entry is a known corner with a list of cells that the
groups hold.

Options and outputs
-------------------

An output named on the command line (``calc --out``, ``effort --report``, ``report-sampling
--out`` and the other reports) is refused when it is a file that the command reads, under the same
path, through a symbolic link or as a hard link (``os.path.samefile``), so a report can never
overwrite the model file or the netlist it was made from. A ``--build``, ``--cache`` or output path
that the system cannot take, because it is longer than the system allows or is a loop of symbolic
links, is a bad option value (exit 2), like any other. ``--held-out`` takes at most 256 points an
arc, one for each interval of the largest regular table (17 x 17), and the draw of held-out points
stops with an error after 100 draws a point instead of looping when too few land away from the grid
lines.

Locked packages
---------------

``make setup`` installs the Python packages from ``requirements.lock``, a pip requirements
file of exact versions that ``make lock`` writes from ``pyproject.toml`` in a fresh virtual
environment, and then installs nudge without dependencies.

Our decks against signoff's
---------------------------

Our decks use ngspice's default integration, signoff's use Gear with its own tolerances.
``nudge budget`` measures the difference that the accuracy budget leaves 1.5 % or 0.5 ps for.
It reads signoff's report, takes the first grid point of the first three cells of the model
file whose arcs are unate (a non-unate arc's items do not say which group they judge), snaps the
four-digit slew and load back to our table index, simulates every side state there through our
own decks, and compares the slowest delay and slew with the slowest values signoff printed. CI
runs it after signoff and fails when a difference passes the share. The figures are in
``reports/budget_tt.md``. On an earlier build a probe of all 24 points of inv_1 and nand2_4 found
0.62 % at worst, and a step five times finer moved none of our values by more than 0.06 %, so
the difference lies in the decks' method, not our step.

Held-out verification from the model file
-----------------------------------------

``nudge characterise`` judges every arc before it writes the Liberty. ``nudge verify`` repeats the
judgement from the model file alone: the file holds every surface, the written tables at full
precision, the table range, and the ngspice values of every sampled node, kept or dropped. The
held-out points come from the arc's name, as in characterise, and their decks take stop time and
step from the stored surfaces, so both commands write the same decks and a verify run after
characterise takes them from the cache. A model file without nodes, bounds, a table of the arc's
senses or one surface per state, edge and quantity is refused.

Every held-out point that has ever missed is kept as a case in ``tests/cases/heldout/CORNER.toml``,
one ``[[point]]`` table each with the full cell name, the arc as ``PIN-OUTPUT``, ``slew_ns``,
``load_pf``, the error as the run printed it and the command that found it. Both commands simulate
the recorded points of their arcs beside the points of the seed and judge them like any held-out
point, each state's surrogate and each group's table against the same gate. An arc with a recorded
point that misses is left out of the Liberty and listed, and its miss text names the point as a
recorded case. A run that finds a miss at one of its own held-out points that the file does not
hold appends the point at the end of the file, leaving the text before it alone, and prints it so
that we commit the file. Points are compared at six significant digits, so a point is recorded
once. Sampled nodes are not recorded, because every run judges all of them anyway.

``--seed S`` draws the held-out points from the arc name and S together instead of the arc name
alone. The fixed seed stays the default, so the gate's points do not move, and a miss found with
another seed is recorded like any other. The seed goes into each cell's provenance, each arc's
held-out record in the model file (the seed and every point with its worst ratio) and the summary.

The case file is read strictly before anything is simulated. A file that TOML cannot read, a field
of the wrong type, a short or unknown cell name or a point written twice stops the run with the
file and line. The arc and the range of each point are checked once the arcs are known, after the
DC sweep in characterise and after the model file is read in verify, and before the first sampling
or held-out deck. The file of a corner with a CI sample must exist, even with no points, so that a
deleted file cannot drop its cases. At another corner a missing file means no cases, and the first
miss there starts it. A cell kept from an earlier run in the build must have been judged at every
recorded point of its arcs, or the run stops and asks for the cell to be named again.

The one-against-two-worker check
--------------------------------

The CI build of the sample is made with two workers and an empty cache, so it serves as the
two-worker side of the identity check, once its summary shows two workers, no deck from a cache
and none of the three cells kept from an earlier run. ``.ci/identity`` characterises inv_1,
nand2_4 and mux2i_1 with one worker and an empty cache. The same writer then writes those three
cells of the CI build's model file into a Liberty of their own, with the one-worker file's comment
line, and the two files must be equal byte for byte, header included. The cell groups of the CI
build's own Liberty are compared with the one-worker file's as well. The check used to run both
sides on the three cells (490 s in the CI run of 1d20cf8, which took 2,650 s of the 2,700
allowed); the one-worker side alone took 313 s on an idle machine, and ``.ci/alongside`` runs it
beside the ss sample on the other core, each side in its own process group so that a time-out
stops both and still prints the identity log. ``.ci/run`` stops at once when ``build/cache`` holds
entries or ``NUDGE_BUILD`` is set, since only a clean checkout gives an empty cache.

The CI sample
-------------

The CI sample at tt is the six first cells: inv_1, nor2_8, nand2_4, a22oi_2, mux2i_1 and fa_1.
At ss it is inv_1, nor2_8 and nand2_4, the fewest cells with which Yosys maps the small design
(inv_1 alone gives abc one function where it needs three, and inv_1 with nand2_4 two). CI
characterises them at ss with their held-out points before the mapping stage, maps the design on
both Liberty files, and runs ``signoff run signoff/sample_ss.toml --only liberty,arcs``, so that
OpenSTA and Yosys read the ss Liberty and signoff simulates its tables again. The whole of that
configuration would fail on the reference check while the ss corner misses its kit median, which
is why it is judged in part and why the corner stands in the pending list.

The second corner
-----------------

The ss decks differ from the tt ones only in what the corner and the kit's ss_100C_1v60 Liberty
give them: section ``ss`` of the combined models, 1.60 V on VPWR and VPB, ``.temp 100``, and the
index ranges of that Liberty's tables. Thresholds, derate and units are read from its header as at
tt. Both headers give 50 % delay thresholds, 20 to 80 % slews and a derate of 1, and
``tests/test_corners.py`` reads both with a pattern of its own and fails when a deck measures at
other levels, or when a header's thresholds differ from the ones the decks use.

The ss ranges are wider (input slew to 5 ns, load to 0.41 pF at fa_1), so an ss transient costs
about three times a tt one. With an empty cache, ``nudge characterise`` of the six first cells at ss,
on the code of this change before af82664, took 11.5 minutes on six workers (2,710 CPU s of ngspice,
68 CPU s per side state, against 37 at tt in a run of the same cells and code on two workers), so the six cannot join CI at ss: on two cores that alone is about 23 minutes.

If a later change brings the library's ss median within the limit, the corner can enter
``signoff/effort.toml`` only when the CI sample's own ss median passes too, because a kit median
cannot be pending. Per cell, the ss medians of the library run (``reports/reference_ss.md``, section
By cell) are 20.07 % (inv_1), 14.33 %
(nor2_8), 13.62 % (mux2i_1), 12.15 % (a22oi_2), 10.59 % (nand2_4) and 6.05 % (fa_1), so the sample
as it stands would fail. Note also that signoff's median is taken over our table entries, so a cell
with a larger table weighs more: fa_1 has 7,056 of the 27,748 entries at ss and inv_1 1,932.

The library build
-----------------

CI builds a fixed sample. The library, every cell of ``cells/sky130_fd_sc_hd.toml`` at both corners,
is built by ``make library CORNER=tt|ss [GROUP=...] [CELLS=...]``, which runs ``nudge library``:

1. every named cell without a committed netlist is extracted and checked by netgen, as ``nudge
   extract`` does;
2. the cells are characterised into ``build/library/CORNER`` with the ngspice cache shared with
   the CI build (``build/cache``). Cells of an earlier library run in that folder are kept while
   their inputs match, as in any build, so ``CELLS=...`` rebuilds one cell and keeps the rest;
3. the logical effort of every written cell is derived and played back;
4. the ``library:`` rows of the pending list for this run's cells are compared with what it wrote,
   and the run stops before signoff, naming each row to remove or add, when they disagree (signoff
   fails a row under which nothing fails);
5. ``signoff run signoff/library.toml`` signs the library off. It judges every corner of that
   configuration with a lib, so the tt library is built first;
6. ``reports/library_CORNER.md`` is written, and checked against the pending list as CI checks it.

A run stopped with Ctrl-C is started again with the same command. Every deck that finished is in
the cache, so only the decks that had not finished are simulated again. Held-out decks are cached
like the others: the design asks for them to be simulated afresh on every run, and ours are not.

The record's first line names the command, the commit, the date, the worker count and the digest
of the inputs. The digest is the sha256 over these parts, each listed in the record with its own
hash: the code, deck templates and locked packages (the same digest the model file keeps), the
kit's model files, Liberty and LEF of the corner, the kit CDL, the ngspice version, the locked
limits, ``signoff/library.toml``, the recorded held-out cases of the corner, and the netlists of
the record's cells. One row
per cell gives its arcs, side states, points, held-out and node worst (with the arc and error),
whether it was written or which arcs missed, and the sha256 of its cell group in the written
Liberty. The record ends with signoff's verdict and the per-class errors against the kit's tables,
with the corner's median in its last row.

Because the written library is the same on any machine, anyone can rebuild one cell with ``make
library CORNER=... CELLS=...`` and compare its digest. A run whose library holds fewer cells than
the committed record leaves the record alone, is neither played back nor signed off, prints for
each of its cells whether the digest equals the committed one, and fails when one differs.

``nudge library --check`` runs in CI and simulates nothing. It reads both records, computes the
digest from the inputs as they stand and reads the pending list:

* every cell of the list that a record does not hold as written must stand there as
  ``library:liberty:CELL/CORNER/present``, unless the whole corner stands as
  ``library:liberty:CORNER/present``;
* when the digest differs, every written cell outside that corner's CI sample must stand as
  ``not-rebuilt:CELL/CORNER`` with a reason that starts "not rebuilt for this code", and the check
  fails while one does not. When the digest is equal, no such row may stand;
* a corner row must quote first the median that its record measured, and a corner whose median
  is within the specification's 10 % must not stay out.

The design put "not rebuilt" under ``library:liberty:CELL/CORNER/present``. signoff fails that row,
because the cell is still in the library's Liberty and nothing fails under it (seen with
``signoff run signoff/library.toml`` on such a list), so it is a row of the project's own. A change
that leaves the inputs alone leaves the records valid. The code part hashes every module of the
package, so a change to the calculator alone also asks for a rebuild.

``signoff/effort.toml`` lists only the CI sample. ``signoff/library.toml`` lists every cell, with
the library's Liberty as each corner's ``lib`` and no faults.

The kit at ss
-------------

A corner whose kit median misses stays out of both configurations, so signoff's reference check
cannot measure it there. Two more configurations name the ss libraries for that measurement only:
``signoff/reference_ss.toml`` (the library on the extracted netlists) and
``signoff/reference_ss_schematic.toml`` (a second library of the same cells on the kit's SPICE
netlists, which signoff also simulates when a configuration names no netlist). The library run
runs them with ``--only reference,arcs,liberty``: the arcs check puts signoff's own simulation of
these tables on record and gives the report's driver-waveform check items to read, and the liberty
check has OpenSTA and Yosys read the Liberty and fails on a cell that the configuration does not
list. The run stops first when a configuration's cells differ from the Liberty's, and fails when
arcs or liberty fails on more than their pending rows. Such a run gates nothing.

``make library CORNER=ss NETLIST=schematic`` builds the second library into
``build/library/ss-schematic``. Its decks include each cell's subcircuit copied from the kit's
SPICE netlist, whose widths (``w=650000u``) are read through the models' scale of 1e-6 as the same
0.65 um that the extracted netlists write, and it has no parasitics. It writes no record and is
signed off by nothing. The extracted library run at ss then writes ``reports/reference_ss.md`` with
both comparisons per class side by side, and stops when the second library is missing, holds other
cells or was made from other code, kit or options. signoff judges the second library as plain
netlists (limit 25 %), so only its median is compared with ours, never its verdict.

Misses and the pending list
---------------------------

A miss is judged per arc and timing sense, over the held-out points and every sampled node,
for both the surrogate and the written table, and by the table grid rule above. An arc with any missed sense is left out of the
Liberty whole. ``nudge characterise`` compares its misses with the ``miss:`` rows of the
pending list for the cells it ran and fails on a miss that is not listed or a listed miss that
passes.

The comparison can only see a row that names what the run measures. A row written with the short
cell name (``miss:inv_1/tt/A-Y/negative_unate``), for a cell off the cell list, or twice, used to be
read without complaint and never compared, so a listed miss that had started to pass would never
be reported. A malformed row was found only after the whole run had written the library. The
list is therefore read strictly before anything is simulated. Each row's first word must be one the
project uses (``miss``, ``le-miss``, ``chain-miss``, ``not-rebuilt``, the three second-simulation keys,
and the names of signoff's configurations, ``effort``, ``library``, ``sample_ss``, ``reference_ss`` and
``reference_ss_schematic``). A ``library`` row is ``library:liberty:CELL/CORNER/present`` or
``library:liberty:CORNER/present``. The cell must be named in full and be on the cell list, the corner must exist, both pins
must be in the cell's extracted netlist, a sense must be ``positive_unate`` or ``negative_unate``,
and no key may appear twice. Arcs come from the DC sweep, so the arc and sense of a ``miss:`` row
cannot be checked at that point. They are checked for the run's cells right after the sweep and
before the first sampling deck (``characterise``), the first held-out deck (``verify``) or the first
playback deck (``effort --playback``, against the model file's arcs). Each refusal names the file and
line.

Pin capacitance
---------------

An input's capacitance is the charge drawn from its source from the start of the input edge to
its 50 % crossing, over the voltage it has moved by then, with the outputs loaded at the middle
of their range and the input at the middle slew, averaged over the side states that sensitise
the pin. The window ended at the end of a linear ramp until the shaped edge came, and the
history below explains both. The first build
integrated until the end of the transient. Charge is conserved over a full swing, so that gave
equal rise and fall values (inv_1 A 2.4231 fF and 2.4230 fF), and it counted the Miller charge
that flows back while the output finishes its swing after the input has settled, which no
driver's delay sees. A probe of three pins at 0.1 ns (inv_1 driving the pin, ngspice at tt, run by
probe scripts outside the project while the window was chosen) compared three windows with the capacitor that gives the inv_1 driver the same 50 % delay:

.. list-table::
   :header-rows: 1

   * - Pin, edge
     - Whole transient (fF)
     - Ramp (fF)
     - Ramp start to 50 % (fF)
     - Same-delay capacitor (fF)
   * - inv_1 A, rise
     - 2.423
     - 2.223
     - 2.218
     - 2.211
   * - inv_1 A, fall
     - 2.423
     - 2.070
     - 1.943
     - 1.946
   * - nand2_4 A, rise
     - 9.393
     - 8.404
     - 8.360
     - 8.428
   * - nand2_4 A, fall
     - 9.402
     - 8.145
     - 7.312
     - 7.320
   * - fa_1 A, rise
     - 7.595
     - 7.121
     - 6.712
     - 6.733
   * - fa_1 A, fall
     - 7.559
     - 6.770
     - 6.636
     - 6.622

The whole transient missed the design's 15 % agreement on the falling edge of inv_1 (24 %) and
nand2_4 (28 %). We take the ramp, which is what the design's "charge drawn during a ramp" says,
gives rise and fall values that differ in the same direction as the kit's (inv_1 A 2.265 fF
and 2.086 fF at the middle slew, in the model file of ``nudge characterise`` on the CI sample), and stays nearer signoff's charge over swing, which its arcs
check holds to a factor of 1.35. The window that ends at 50 % matches the same-delay capacitor
best, but it leaves out the charge the driver still supplies during the second half of its
output slew. These values are the Liberty's ``rise_capacitance`` and ``fall_capacitance``, and
their mean is ``capacitance``.

The shaped edge has no end in that sense: its last 5 % of the swing takes 1.4 of its 20 to 80 %
time, and the Miller charge of the output flows back all through it. Charge over the whole
polyline gave inv_1 A 2.42 and 2.39 fF, back at the whole-transient values, and the second method
failed on three falling edges (inv_1 A +22.8 %, nand2_4 A +28.1 %, nor2_8 A +27.2 %, playback run
of this change). It also put every chain 2 to 7 % slow, because each net's load grew with its
pins. A probe at the middle slew with the shaped edge (run by a probe script outside the project)
took the charge to several points of the input edge, each over the voltage moved by then:

.. list-table::
   :header-rows: 1

   * - Pin, edge
     - To 50 % (fF)
     - To 80 % (fF)
     - To 90 % (fF)
     - Whole edge (fF)
     - Same-delay capacitor (fF)
   * - inv_1 A, rise
     - 2.228
     - 2.243
     - 2.317
     - 2.422
     - 2.220
   * - inv_1 A, fall
     - 1.950
     - 2.049
     - 2.097
     - 2.389
     - 1.946
   * - nand2_4 A, rise
     - 8.434
     - 8.473
     - 9.008
     - 9.397
     - 8.475
   * - nand2_4 A, fall
     - 7.362
     - 7.943
     - 8.341
     - 9.396
     - 7.333
   * - nor2_8 A, rise
     - 17.06
     - 18.32
     - 18.99
     - 18.64
     - 17.48
   * - nor2_8 A, fall
     - 14.75
     - 16.05
     - 16.75
     - 18.84
     - 14.82

The window now ends at the input's delay threshold, where the delay of the stage that drives the
pin is measured, so the charge is the one that this delay sees. It keeps rise above fall as the
kit does.

Each output's own capacitance is measured by a one-point AC analysis at 1 MHz, with the inputs
held at each vector of the truth table and an AC source on the output at the level the cell
drives there, so no DC current flows. The imaginary part of the source current gives the
capacitance. It is averaged per output level over the vectors that give it, and the mean of the
two levels is stored in the model file and the effort table, never in the Liberty. At 1 MHz
every node behind a conducting device follows the output. nand2_4 Y reads the same to four
digits at 100 MHz (8.83 fF, a probe script outside the project). A test measures a known 5 fF and 10 fF capacitor behind a resistor
within 1 %.

Logical effort
--------------

``nudge effort`` derives the effort table from the model file, so it needs no simulation. inv_1's
alternating fixed point at fanout 4 (load four times inv_1's input capacitance of the edge the
next stage sees) settles to 112.8 ps for a rising input and 57.6 ps for a falling one at tt with
the shaped edge (``reports/effort_tt.md``; 108.1 and 53.3 ps with the straight ramp, settled within
1e-9 ns in five steps). For every written arc, every side state and every output edge, the
state's surrogate delay is evaluated at the reference slew of the causing input edge and loads of
1 to 8 times that edge's input capacitance, and a line d = a + b C is fitted to the eight delays.
The line minimises the squared relative error rather than the plain error, because the playback
judges relative error and a plain fit gives the small delays at h = 1 the least weight: on inv_1's
falling output it left 7.5 % at h = 1, the relative fit 4.4 % (both fits of the same surrogate,
in a probe script outside the project). tau of an output edge is inv_1's b
for that edge times inv_1's capacitance of the causing edge, g is b C_in / tau and p is a / tau,
so inv_1's g is exactly 1. The slew term is the derivative of the state's delay with respect to
input slew at the reference slew and h = 4. A model file in which inv_1 itself missed its bound
gives no effort table.

The design fits one line per arc, sense and edge to the slowest state. The table holds one row per
state instead, because a stage whose side inputs are tied runs in its own state, and the states of
one sense differ by up to 42 % in LE delay (fa_1 A to SUM, positive sense, falling output at h = 1,
found by the review of this change). The calculator takes the tied state's row and, where a side
input is driven by logic, the largest LE delay of the states that remain.

The table ``build/effort/effort_CORNER.csv`` holds one row per arc, side state and output edge
with times in ps and capacitances in fF, numbers to six significant digits: ``cell``, ``pin``,
``output``, ``state`` (the side inputs in name order, such as ``B1=0 B2=1``), ``timing_sense``,
``output_edge``, ``input_edge``, ``s_ref_ps``, ``c_in_ff``, ``c_out_ff``, ``tau_ps``, ``g``, ``p``,
``slew_term``, ``line_error_pct`` (the line's worst relative distance from the surrogate over
h = 1 to 8), then ``playback_worst_pct`` and ``playback_worst_h``. The six first cells give 82
rows. A reader refuses a file with another header, a missing or extra field, an empty state, a
value that is no finite number, a non-positive time or capacitance, an edge that does not belong
to the sense, or a repeated row, and names the line.

h is computed in one function, ``effort.electrical_effort``, from a load in fF and the row's
``c_in_ff``, and the stage delay tau (g h + p) in one other. The playback and the calculator
both call them.

Playback and second simulations
-------------------------------

``nudge effort --playback`` simulates, for every row, loads of 1, 2, 4 and 8 times ``c_in_ff``
at the reference slew of the row's input edge in the row's state, through the same decks as the
sampler (stop time and step from the stored surfaces), and compares the delay with the LE delay
computed from the simulated load. It judges the table as written, after rounding to six digits.
An arc with any row past 10 % is a miss. Its rows are left out of the published table, and it
must stand on the pending list as ``le-miss:CELL/CORNER/PIN-OUTPUT`` with its error. The command
fails on a miss that is not listed and on a listed miss that passes.

Three second simulations check the figures that signoff does not simulate, with their own
pending keys:

.. list-table::
   :header-rows: 1

   * - Key
     - Run
     - Bound
   * - ``tau:direct-fanout``
     - inv_1 driven by an ideal ramp at the reference slew and loaded by 2 to 6 real inv_1
       gates, each loaded with four times inv_1's input capacitance. The slope of delay per
       gate, rescaled from the load gate's capacitance (the output edge's) to the causing edge's,
       is tau. The run at 4 gates is compared with the LE delay at 4 gates' capacitance.
     - 10 % each
   * - ``slew-term:direct``
     - inv_1 alone at 0.9 and 1.1 times the reference slew of each input edge, loaded with four
       times its input capacitance. The secant of the two ngspice delays is compared with the slew
       term, the surrogate's derivative at the reference slew.
     - 10 % each
   * - ``pincap:second-method``
     - An ideal ramp at the middle slew drives inv_1, which drives the pin with the cell's outputs
       at their middle loads, as in the charge measurement. The pin itself sees inv_1's output
       edge (about 51 ps rising and 34 ps falling), which is faster than the ramp of the charge
       measurement. A bisection over 0.1 to 200 fF (12 halvings in log space) finds the capacitor
       that gives the driver the same 50 % delay, for each edge, at inv_1 A, nand2_4 A and
       nor2_8 A.
     - 15 % each; at inv_1 A also each edge's value nearer its own capacitor than the other
       edge's value is, so that swapped values fail

A swap of tau between the edges moves it by 48 % (15.42 ps rising and 10.42 ps falling at tt with
the shaped edge, in ``reports/effort_tt.md``; 70 % with the straight ramp), and
a factor of 2 by 100 %, so both fail the 10 % bound. The tau check rescales the fanout slope with
the table's own ``c_in_ff``, so a table whose capacitance column and tau disagree fails too. inv_1 A
carries the swap rule because its capacitance sets tau and the reference slews, and its edges
differ by 14 % (2.229 and 1.949 fF with the charge taken to the 50 % crossing). The rule was
kept from nand2_4 A and nor2_8 A because with the charge over the whole straight ramp their rising
values lay 3.7 and 5.9 % off their capacitors, more than half the difference of their edges. All
six values now lie within 2.4 % of their capacitors (``nudge effort --playback`` of this change, ``reports/effort_tt.md``);
with the charge over the whole straight ramp the falling edges of nand2_4 A and nor2_8 A read
12.8 % above theirs.

The fault that takes h from the output pin is caught on inv_1 (Y 1.69 fF against A 2.229 and
1.949 fF), at +12.2 % rising and +25.4 % falling at h = 8 (the fault's own command in the signoff
run of this change; +18.0 % and +26.6 % with the straight ramp). The rising row stands only 2.2
points past the 10 % bound, and the falling one carries the catch. On our extracted nand2_4, Y (8.83 fF)
lies within 7 % of A, so nand2_4 alone would not catch it, unlike the design's figures from the
kit's netlists.

Calculator
----------

``nudge calc NETLIST.v --spef LOADS.spef`` reads a flat Verilog netlist with verilog-parser, the
model file, the effort table and the SPEF. Every instance must be a cell of the model file with
named connections, every input pin connected, every net driven once, and no loop; side inputs
may be tied with one-bit constants. An error names the file and the line of the instance, found
in the file's text because verilog-parser keeps no positions. verilog-parser leaves a
declaration of several ports (``input a, c;``) as one parse tree, which the reader unfolds, and it
crashes on an empty connection such as ``.COUT()``, so the reader blanks those (keeping the line
count) and leaves the pin open. A pin connected twice, which verilog-parser would quietly merge, is
found in the text and refused.

The load of a net for an edge is its SPEF capacitance plus the capacitance of that edge at every
input pin on it, so a rising output sees the readers' ``rise_capacitance``, as OpenSTA does. The
SPEF must name exactly the nets of the netlist. Both edges of every primary input start at the
reference slew of that edge unless ``--input-slew`` is given, and one forward pass visits the
instances in the order of the standard library's topological sorter (``graphlib``), keeping for
each net and edge the latest arrival with the stage that set it and the net and edge it came
from, and apart from it the largest slew that reaches the net, which is the slew passed on, as
OpenSTA does. Passing on the slew of the latest arrival instead, the review of this change found a
path 1.1 % below the one that ``--from`` the other input gave on the same output, and reconvergent
netlists up to 3.3 % below OpenSTA. The report gives the worst path to each edge of each primary output, and
``--from IN --to OUT`` the worst paths between one named pair. For each stage the compatible side states (those that agree with the ties)
are evaluated through their own surfaces, and for each output edge the stage takes the slowest
delay and, apart from it, the largest slew, as the Liberty's pointwise maximum does. The latest
arrival at each net and edge sets the slew passed on, and each path is traced back from it. The
LE delay of a stage is the largest LE delay of the compatible states' rows. Beside it the
calculator reports h, the slew part (the surrogate at the stage's input slew less the surrogate
at the reference slew, at the stage's load) and the line part (the LE delay less the surrogate
at the reference slew). A load or slew outside the sampled range stops with the stage's line,
and so does an arc left out of the library, as "not timed".

Instance statements of a known cell in the plain form (the cell, an ASCII instance name and
named connections to nets or one-bit ties) between the module header and ``endmodule`` are read
by one regular expression, with the comments blanked first (strings and escaped names, which may
hold comment marks, are left alone), and verilog-parser reads everything else: the module, its declarations and every
other form of instance, which then meets the checks above. verilog-parser costs about 0.4 ms an
instance, which alone made the calculator's cost per instance more than ten times OpenSTA's on
the chains (a probe of this change).

The first calculator launched each primary input edge alone and ordered the instances by
recursion, so its cost grew with inputs times instances, and a reversed chain of 1,100 stages
ended in a ``RecursionError``. It now makes one pass. The line and the written pins of every
instance come from one scan of the text, and the SPEF check maps each net's nodes to their
resistors once, so a net with 4,000 sinks is checked in steps linear in its size. Each stage
evaluates its surfaces through ``Surface.at``, the B-spline sum of one point written out in plain
Python (about 10 us a call in a probe of this change, where the design measured 0.7 ms through
scikit-learn's transformer, which validates its input on every call). ``Surface.predict`` builds its rows with scipy's
``BSpline`` on the knot vector that scikit-learn's transformer makes, and gives the transformer's
rows bit for bit at the 10,280 sampled nodes of the CI sample (a probe of this change), so the
written library did not move. scikit-learn is imported only where a surface is fitted.

The effort table carries a first line naming its corner and the SHA-256 digest of what
``nudge effort`` read from the model file, in a canonical form: the corner, each cell's pin
capacitances, and each arc's written flag, bounds and surfaces (breakpoints, coefficients and
offset). Held-out records and provenance are left out, so that records added to the model file
leave the digest alone. ``nudge calc`` and ``nudge chains`` refuse a table whose corner or digest
differs from the model file they read, naming both files. The table reader that the playback
shares refuses only what makes a row unusable, so that the p_zero fault reaches the playback
and fails there on its numbers. The calculator's own reading refuses g or p at or below zero and
a reference slew outside its arc's slew axis. SPEF totals and ``*CAP`` entries must be zero or
positive, and the sum check between them allows only the rounding of the printed digits: half a
unit in the last place of each number written with a point or an exponent, and for a whole number
half a unit in its sixth significant digit, as printf's ``%g`` writes, so that ``0`` beside a total
of 0.1 fails. A net's load is the sum of its ``*CAP`` entries, which is what OpenSTA reads, and the
total only checks it. An instance that verilog-parser reads but whose statement the text scan
cannot find (several instances in one statement) is refused by name. A byte-order mark at the
start of the netlist, the SPEF or the table is read past, a tie of ``1'bx`` or ``1'bz`` is named
as no logic level, and a folder given where a file belongs is named as a folder.

SPEF and OpenSTA
----------------

The SPEF writer puts each net's lumped capacitance on its driver pin and joins every other pin to
the driver through a 0 ohm resistor. With the capacitance alone, OpenSTA reads the file without a
warning but finds the load pins unconnected and drops their pin capacitance, so its loads would
be the wire capacitance only. The SPEF reader is strict and checks each ``*D_NET`` total against
its ``*CAP`` entries, which OpenSTA ignores. The calculator and the chains also require every net
to connect exactly the netlist's pins, to hold its capacitance on those pins only, to have no
resistor other than 0 ohm and to join every pin to its driver, because a file that breaks these
rules would give OpenSTA other loads than ours without a warning (a 5 kOhm resistor moved a chain's
OpenSTA delay by 4 % in the review's run).

``sta/chains.tcl`` reads the Liberty, the chain's Verilog and SPEF, sets the input transition of
each edge, and prints ``report_checks -unconstrained`` for a rising and a falling input and
``report_dcalc`` for every arc on those paths. OpenSTA propagates the tied constants and times
only the sense they select (mux2i_1 S to Y with A0=0 A1=1 is timed negative unate only).
``nudge.sta`` fails on any line that holds "warning" or "error", on a missing section and on a line
it cannot parse.

Chains
------

The three chains of ``tests/cases/chains`` are built from the six first cells with every stage's
h between 1.69 and 4.87:

.. list-table::
   :header-rows: 1

   * - Chain
     - Stages
     - Multi-state or non-unate stage
   * - chain1
     - inv_1, a22oi_2 B1, nand2_4 A, nor2_8 A, inv_1, nand2_4 B
     - a22oi_2 B1 to Y tied to A1=1 A2=0 B2=1
   * - chain2
     - inv_1, mux2i_1 S, nand2_4 A, nor2_8 B, inv_1
     - mux2i_1 S to Y tied to A0=0 A1=1 (negative sense)
   * - chain3
     - inv_1, mux2i_1 S, nor2_8 A, inv_1, a22oi_2 B2, nand2_4 B
     - mux2i_1 S to Y tied to A0=1 A1=0 (positive sense), a22oi_2 B2 tied to A1=1 A2=0 B1=1

Every stage must be tied to one state, and ``nudge chains`` checks that this state is the slowest of
its sense in both delay and slew at the stage's operating point, so that the Liberty's tables and
the bench see the same state. Over slews of 40 to 150 ps and loads of 6 to 25 fF only two
multi-state arcs have such a state for both edges: a22oi_2 B1 and B2 (A1=1, A2=0 and the other B
input at 1). fa_1 is in no chain for that reason. Its COUT arcs come closest, but at chain3's first
design the tied state of CIN to COUT (A=0 B=1) was the slowest in delay and not in slew (126.3 ps
against 134.1 ps for A=1 B=0, found by the review of the calculator), and A to COUT missed by
0.3 % in slew (a ``nudge chains`` run of a trial chain3). The wire capacitance of each net is in ``tests/cases/chains/wires.toml``, and
``write_spef.py`` beside it writes the SPEF files from it.

``nudge chains`` times each chain with the calculator first, which prints the LE error predicted
from the surrogate, then builds one bench deck per chain from the extracted netlists and the SPEF
capacitances (ties to VPWR or VGND), drives the input with the model file's input edge at the
reference slew of each direction, and measures every stage output's 50 % crossing and 20 to 80 % slew in the
direction the calculator expects. A stage's bench delay is the difference of consecutive
crossings. OpenSTA times the same files. The surrogate and OpenSTA path delays must lie within
10 % of the bench and the LE path delay within 20 %, printed with the slew share and the LE error
with the slew parts added back. The stage with the largest slew part is simulated alone at both
slews, and each delay must hold the point bound. The timed-path bound is an accuracy gate, so a
path or slew part that misses fails the command and cannot be listed. A chain that is not timed
(an arc left out of the library, or a stage without an effort row) must stand on the pending list
as ``chain-miss:CHAIN/CORNER``, a listed row must name a chain of the folder, and the command fails
unless three chains of 5 to 7 stages were timed. The report is ``reports/chains_tt.md``.

Mapping
-------

``nudge map`` runs ``map/map.tcl`` in Yosys on every written Liberty: generic synthesis of the
4-bit adder with a mux on its result (``tests/cases/map/adder_mux.v``), ``abc -liberty``, then a SAT
proof on a miter of the RTL against the mapped netlist, whose cells take their logic from the
Liberty's functions. The mapped netlist may hold our cells only. abc's default script calls the
``&nf`` mapper, which crashes on a library without a buffer (ours has none, and the kit's Liberty
cut to the same six cells crashes the same way), so the script asks abc for its classic ``map``.
abc writes the Liberty's path into its supergate library and reads it back split at whitespace, so
a Liberty whose path holds a space is handed to Yosys as a copy in a temporary folder; no quoting
in the script can reach that second read.
Yosys caches a converted Liberty on disk and handed back the old contents of a file rewritten
within the same second, so the script turns that cache off. On the CI sample the design maps to
45 cells (inv_1 14, nand2_4 20, nor2_8 8 and mux2i_1 3) in a ``nudge map`` run on the shaped-edge
Liberty of this change (54 with the straight-ramp tables). A library that lacks what abc needs fails with a
message naming what is missing.
