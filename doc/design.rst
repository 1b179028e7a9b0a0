Design as built
===============

The flow follows the project's design document: Magic and netgen re-extract the cells, a DC
sweep of the extracted netlist gives functions, arcs and side states, an active sampler per
arc fits a quadratic spline in log-log space, held-out points are re-simulated, and the
Liberty is filled from the surrogate. This page records where the built flow differs from
that document or settles what it left open. Each change was reviewed like the design itself,
and its rows are in the design review table.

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
still miss, at their log-space middle, on the axis where the miss is, until the rule is met or
an axis reaches 32 points. A table is then larger than the sampler's 17 x 17 candidate grid,
which is harmless, because table nodes are filled from the surrogate and never need to be
sampled nodes. The first cells end at 20 to 24 points per axis.

Surrogate basis
---------------

The spline basis of each axis is scikit-learn's ``SplineTransformer`` of degree 2 with the
breakpoints given explicitly (both ends and the evenly spaced interior knots). Inside the
range it spans exactly the quadratic splines on those knots, so the fit is the design's.
The model file stores the breakpoints, the coefficients and the delay offset of each surface.
A point counts as having leverage 1 from 1 - 1e-4 upwards, because the 1e-8 difference
penalty lowers an interpolating point's leverage to about 1 - 1.3e-6.

Stop time and step
------------------

Each transient runs to the ramp end plus four times the predicted delay and output slew, with
a largest step of one twentieth of the shorter of the input ramp and the predicted output
slew. A step tied to the input ramp alone is far too coarse: with a 2.5 ns ramp and a 140 ps
output edge it moved inv_1's fall slew at 1.5 ns and 0.5 fF from 142 ps to 195 ps (ngspice at tt on the extracted netlist, both runs made while the step rule was chosen). Before anything is
measured (the seed round), the prediction takes a 20 kOhm output resistance, and it places
the delay on the long side and the output slew on the short side, so that the stop time is
generous and the step fine. A measure that still finds no crossing is rerun once with four
times the stop time, and a second miss stops the run.

Misses and the pending list
---------------------------

A miss is judged per arc and timing sense, over the held-out points and every sampled node,
for both the surrogate and the written table. An arc with any missed sense is left out of the
Liberty whole. ``nudge characterise`` compares its misses with the ``miss:`` rows of the
pending list for the cells it ran and fails on a miss that is not listed or a listed miss that
passes.
