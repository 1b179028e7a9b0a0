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
its share at 32 points is written and printed as such, because the held-out check judges the
table's own interpolation against the full 5 % or 2 ps.

Surrogate basis
---------------

The spline basis of each axis is scikit-learn's ``SplineTransformer`` of degree 2 with the
breakpoints given explicitly (both ends and the evenly spaced interior knots). Inside the
range it spans exactly the quadratic splines on those knots, so the fit is the design's.
The transformer extends the knot vector past each end by the boundary spacing instead of
repeating the end knots, so the model file stores the full knot vectors beside the
breakpoints, and any B-spline code rebuilds the surface from it. The held-out check judges the
surfaces as rebuilt from the model file's text.
A point counts as having leverage 1 from 1 - 1e-4 upwards, because the 1e-8 difference
penalty lowers an interpolating point's leverage to about 1 - 1.3e-6.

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

Our decks against signoff's
---------------------------

Our decks use ngspice's default integration, signoff's use Gear with its own tolerances. At the
24 points of signoff's arcs check on inv_1 and nand2_4 at tt (the ``signoff run`` of this
change), our decks give slews 0.2 to 0.6 % below signoff's values and delays within 0.4 %. The
worst difference is 0.62 % (0.23 ps of 38.0 ps, a rising slew of nand2_4 A to Y), inside the
1.5 % or 0.5 ps left for it. A step five times finer moved none of our values by more than
0.06 %, so the difference is in the decks' method, not our step. The comparison
was a probe, and the check that repeats it in CI stands on the pending list.

Misses and the pending list
---------------------------

A miss is judged per arc and timing sense, over the held-out points and every sampled node,
for both the surrogate and the written table. An arc with any missed sense is left out of the
Liberty whole. ``nudge characterise`` compares its misses with the ``miss:`` rows of the
pending list for the cells it ran and fails on a miss that is not listed or a listed miss that
passes.
