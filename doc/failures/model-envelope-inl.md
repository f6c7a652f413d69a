# Envelope INL: the switches bow the envelope

With the weights of the linearity bench at tt, the model's envelope lies 4.51 to 4.67 LSB above its endpoint line near code 512 over the six mismatch samples (`signoff sim signoff/scpa.toml linearity --corner tt`, inl_lsb), against the specification's 2 LSB. The array is not the cause. Its own INL, the sum of the test-pin weights that a code turns on, is 0.60 to 0.76 LSB in the same samples (array_inl_lsb) and 0.29 LSB on the nominal extracted array (`make model-inl-check`).

The bow comes from the switches. A selected bottom plate spends half of each period on either rail, so its switch is the mean of the pull-up and the pull-down, 89 ohm for a segment at tt, while an idle plate sits on VSS through its pull-down of 58 ohm. The source resistance of the array seen from the top plate therefore rises with the code, and the output falls short of the line at the top of the range. The model shows it with the array's own capacitances and no mismatch (`signoff sim signoff/scpa.toml model --corner tt`, model_inl_lsb 4.72 LSB), and with a pull-up as strong as the pull-down the same model gives 0.6 LSB. The transistors show the same bow: in array_rf at tt, |V(512)|/|V(1023)| lies 4.8 LSB above the line (495.9 mV against 981.6 mV), and in the model bench 5.2 LSB (3.908 against 9.839 dBm).

Fix, not made here: the pull-up of every slice would have to match its pull-down within a few percent, which needs a PMOS about twice as wide as now and more driver power, or the baseband has to predistort the code. The row envelope_inl stays in signoff/pending until one of them is done.
