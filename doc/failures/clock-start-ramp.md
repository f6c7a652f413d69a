# Start-up measurement: ramp start

The first version of benches/post/clock_start.py took the ramp start as the sample before the supply left 1 % of its final value. It read 10.995 ns for a ramp that starts at 10 ns, and the error moved with the time step.

Fix: the line through the supply's 10 % and 90 % points is extended down to zero, which gives 10.000 ns on the test record.
