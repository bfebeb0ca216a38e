# A two-step cold start that took one step

The model bench bounds the lock time with a cold start whose band search ends two bands away from
the lock, so that ACQUIRE must step twice. It moves the force level until the search, worked out
along the model's tuning table (`model/band_search.py`), lands there. In the clean-clone CI run of
ac93350 the three cold starts printed as `lock_time_two_steps_us` (8.71, 8.60 and 8.60 us at tt,
ss_hot and ff_cold) each took one band step.

## Cause

The search counts fb edges against 128 in a window of 64 clk_half cycles, so its verdict on a band
within one count of the reference (0.8 %) depends on the window's phase. Bands lie about 1.1 % apart,
so near most force levels one of the two bands beside the reference is within that count. The table
alone cannot tell which band the logic keeps. The bench also took the first level below the measured
one that gave two steps, right at a band's edge, and printed the figure without checking the steps
that the logic took.

## Fix

At each of the nine references the bench now takes the widest run of levels that give two steps
along the table and starts from its middle, moving one level outward a round, for at most three
rounds, until a round holds a start with two steps. It prints every start, fails when any start does
not lock or none took two steps, and gives the slowest of those that did. On the CI run's parameters
1, 5 and 1 of 7, 9 and 6 first-round starts took two steps at tt, ss_hot and ff_cold, the slowest
9.09, 9.36 and 9.32 us (`two_step_starts` run on those parameters outside the bench).

In the clean-clone CI run of a4634e7, 1, 3 and 4 starts took two steps at tt, ss_hot and ff_cold, and
the slowest took 9.36 us at 192 MHz, 9.36 us at 194 MHz and 9.32 us at 191 MHz, inside the 10 us of
the `lock_time` row.
