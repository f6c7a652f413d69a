# Whole circuit: one TCK edge counted twice

Once the whole-circuit testbench carried the package and the decoupling, the first test step of the N side read -79.1 mV at tt (`signoff sim signoff/scpa.toml whole --corner tt`), against 78.5 mV with ideal supplies at the core. The sequencer reached the N side at 515 us instead of 665 us. From the TCK edge at 65 us on, RST rose and fell again within 4 ns of each edge, so the sequencer advanced by two phases on one edge.

The tester's bridge turned TCK into a digital input with two thresholds (0.3 and 0.7 of VDD). Between them it passes an unknown, and Icarus counts both 0 to x and x to 1 as a rising edge. The 10 ns ramp of TCK crosses the thresholds at 3 and 7 ns, which are exactly the time points that ngspice takes after the breakpoint at the start of the ramp (1, 3 and 7 ns). Whether the input at those points reads just inside the band was a matter of rounding. The package changed the step history, and from 65 us on the point at 3 ns read inside the band at every edge.

Fix: the bridge uses one threshold, half of VDD, so it never passes an unknown. A 100 us copy of the run with TCK brought back out through a bridge then showed no unknown and a reset phase every 30 us.

With the fix, `signoff sim signoff/scpa.toml whole --corner tt` read first steps of 78.54 mV on the P side and 78.73 mV on the N side, and the power step from code 1023 to 64 missed 24.07 dB by 0.061 dB.
