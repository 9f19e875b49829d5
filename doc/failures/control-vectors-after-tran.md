# Loop vectors lost after each transient

The first boost_hold deck kept its bisection bounds and droop totals in vectors made with `let`. Each `tran` makes a
new current plot, so after the first run the loop read "no such variable" and printed empty hold_min_ns and
boost_v. The same deck measured a crossing with `meas ... when` on a plate that never crossed, and signoff rejected
the run because a failed measure leaves a stale value.

Fix: loop state is kept in shell variables (`set name = "$&vector"`), and the crossing time is taken as the smallest
time at which the boost is below its limit, with later points pushed out by 1 s, which cannot fail.

Run: boost_hold, fast, schematic.
