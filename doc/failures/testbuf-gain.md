# Test buffer: open-loop gain

The first sizing used channel lengths of 0.5 to 1 um and gave 56 dB of open-loop gain, below the 60 dB needed across the input range. Low-VT NMOS and PMOS devices have a low output resistance at short lengths.

Fix: the input pair, the mirror load and the output sink are 2 um long and the output driver 1 um. The gain is now 66.8 to 70 dB at every corner and at both ends of the input range (buffer_ac).
