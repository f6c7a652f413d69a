# Bench array_dnl: weights read before the tap settled

The first array_dnl deck read each weight at the top plate with SEL_P or SEL_N high, so the selected top plate shared its charge with the buffer input through 200 kohm. After each edge the top plate settled with a slow tail of 50 to 100 ns, and the 200 ns steps read LSB 0 at 1.08 mV against 1.33 mV for one unit of LSB 1, because the tail of the segment 15 step that came before it was still decaying.

Fix: both select switches stay open in the deck, so each top plate carries its tap and pin and settles within a few ns. The buffer adds the same charge sharing to every weight, so the carry does not depend on it.
