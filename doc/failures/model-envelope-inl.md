# Envelope INL: the switches bowed the envelope

With the first slices, the model's envelope with the weights of the linearity bench at tt lay 4.51 to 4.67 LSB above its endpoint line near code 512 over the six mismatch samples (`signoff sim signoff/scpa.toml linearity --corner tt`, inl_lsb), against the specification's 2 LSB. The array was not the cause. Its own INL, the sum of the test-pin weights that a code turns on, was 0.60 to 0.76 LSB in the same samples (array_inl_lsb).

The bow came from the switches. A selected bottom plate spends half of each period on either rail, so its switch is the mean of the pull-up and the pull-down, 89 ohm for a segment at tt, while an idle plate sits on VSS through its pull-down, which was 58 ohm. The source resistance of the array seen from the top plate therefore rose with the code, and the output fell short of the line at the top of the range. The transistors showed the same bow: in array_rf at tt, |V(512)|/|V(1023)| lay 4.8 LSB above the line.

Fix: the final inverter of every slice now has its pull-up equal to its pull-down (segment switch 88 ohm each way at tt, `signoff sim signoff/scpa.toml slice_delay --corner tt`), with the PMOS 1.35 times and the NMOS 0.66 times its former width, so that a selected plate and an idle one see the same switch. The mean switch of a selected plate is unchanged, and so are the output power and the efficiency at peak code. The fall edge of every slice is about 20 ps later, by the same amount for the segments and the sub-array bits, so the delay match between them holds (skew_sub_ps 4.3 against 3.6 before). After the change, linearity at tt gives inl_lsb of 1.09 to 1.24 LSB over the six samples, the model bench gives 0.93 LSB on the nominal extracted array, and tx at ss_hot gives 7.84 dBm and 26.2 % at peak code (schematic slices, extracted array). The 6 dB back-off efficiency at ss_hot fell from 13.6 to 12.9 %, because an idle plate now returns through 88 ohm instead of 58.
