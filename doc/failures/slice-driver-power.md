# Driver slices: switch resistance against driver power

The first MSB switch was sized for 70 ohm and carried about 62 um of gate, which costs about 0.25 mW per segment at 915 MHz before the chain and the drains are counted. One half took 8.5 mW of driver power at tt and 12.6 mW at ff_hot, against the 4.5 mW of the plan's budget. The system efficiency at ff_hot was 20.6 % with the first network, and the efficiency at 6 dB back-off was 14.1 % there.

Fix: once the load was lowered to 100 ohm differential (see the note on the output power), the MSB switch was raised to 90 ohm and every device of slice_msb scaled by 0.78. The LSB slices were sized again for the same delay, with fewer stages for LSB 2. One half now takes 6.3 mW at tt and 9.3 mW at ff_hot (slice_delay). In the tx run the efficiency is 27.2 % at ff_hot and the efficiency at 6 dB back-off at least 16.0 % at every corner, for 0.12 dB less output power at tt.
