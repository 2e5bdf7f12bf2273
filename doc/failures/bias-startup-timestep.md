# Bias start-up transient aborted at the slow corner

`benches/bias.sp` at the slow corner stopped 90 ns after enable rose with "timestep too small" in q1, while tt and fast ran. The step limit was 2 ns against a start-up of about 120 ns. The cause was not isolated further. A 0.5 ns step limit runs cleanly at all three corners and at the cross corners, so the bench keeps it.
