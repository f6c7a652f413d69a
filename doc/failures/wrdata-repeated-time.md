# Waveform reader: repeated time points

Two of the 30 linearity runs failed in their post script with "the first column is not increasing". ngspice can land twice on a breakpoint, and wrdata then prints two rows with the same time. The reader took any step that was not positive as a garbled file.

Fix: benches/post/wavefile.py keeps the last of rows that share a time and fails only where time goes back. tests/test_wavefile.py holds both cases.
