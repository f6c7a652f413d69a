# Envelope INL: the switches bowed the envelope

With the first slices, the model's envelope with the weights of the linearity bench at tt lay 4.51 to 4.67 LSB above its endpoint line near code 512 over the six mismatch samples (`signoff sim signoff/scpa.toml linearity --corner tt`, inl_lsb), against the specification's 2 LSB. The array was not the cause. Its own INL, the sum of the test-pin weights that a code turns on, was 0.60 to 0.76 LSB in the same samples (array_inl_lsb).

The bow came from the switches. A selected bottom plate spends half of each period on either rail, so its switch is the mean of the pull-up and the pull-down, 89 ohm for a segment at tt, while an idle plate sits on VSS through its pull-down, which was 58 ohm. The source resistance of the array seen from the top plate therefore rose with the code, and the output fell short of the line at the top of the range. The transistors showed the same bow: in array_rf at tt, |V(512)|/|V(1023)| lay 4.8 LSB above the line.

Fix: the final inverter of every slice now has its pull-up equal to its pull-down (segment switch 88 ohm each way at tt, `signoff sim signoff/scpa.toml slice_delay --corner tt`), with the PMOS 1.35 times and the NMOS 0.66 times its former width, so that a selected plate and an idle one see the same switch. The mean switch of a selected plate is unchanged, and so are the output power and the efficiency at peak code. The fall edge of every slice is about 20 ps later, by the same amount for the segments and the sub-array bits, so the delay match between them holds (skew_sub_ps 4.3 against 3.6 before). After the change, linearity at tt gives inl_lsb of 1.09 to 1.24 LSB over the six samples, the model bench gives 0.93 LSB on the nominal extracted array, and tx at ss_hot gives 7.84 dBm and 26.2 % at peak code (schematic slices, extracted array). The 6 dB back-off efficiency at ss_hot fell from 13.6 to 12.9 %, because an idle plate now returns through 88 ohm instead of 58.

## Hot corners

The INL step of the linearity bench takes each slice's pull-up and pull-down from switch probes in the same run, so the model sees the switches of the run's corner. The balance holds at tt only. At ss the pull-up is about 23 % weaker than at tt at both temperatures, while the pull-down is as at tt at -40 C and 52 % weaker at 125 C, so at ss_hot a selected plate sees 121 ohm and an idle one 135 ohm. `signoff sim signoff/scpa.toml linearity --corner ss_hot` gives inl_lsb of 3.09 to 3.29 LSB over the six samples, and the model bench gives -2.29 LSB at ss_hot, 1.82 at ss_cold, -2.04 at ff_hot and 0.80 at ff_cold on the nominal extracted array (doc/model_curves.md). The row stays in signoff/pending.

Sizing alone can't hold the balance over temperature, because the PMOS sits near its zero-temperature-coefficient point at 1.62 V and the NMOS does not.

A second attempt put two thirds of every pull-down in a res_generic_po resistor, in series with an NMOS three times as wide, so that the pull-down drifts less with temperature and follows the PMOS through the res corner. It held the segment switch at 89 ohm up and 85 ohm down at tt, but linearity gave inl_lsb of 1.81 to 2.04 LSB at ss_hot and 2.10 to 2.33 LSB at ss_cold, and the wider NMOS raised the DC power at tt from 32 to 37.1 mW and left 20.5 % of system efficiency at ff_hot (`signoff sim` of tx and linearity on a scratch copy with the resistors in the slice schematics). It was not kept. A separate hold device for idle plates, gated by EN and sized to the mean of the pull-up and the pull-down, would remove the imbalance at its source at the cost of one more static driver in every slice, and is the next fix to try.

The bottom-plate wiring, once computed from the drawing and placed in series with every switch, made the bow larger. A segment sees 11 ohm of wiring at tt and 20 ohm at ss_hot, where its metal is hot and on the high resistor corner, and the model carries it in each bit's switch resistance. The CI run of commit 5531936 gave 4.35 to 4.55 LSB at ss_hot, 3.50 to 3.71 at ss_cold, 2.97 to 3.12 at ff_hot, 1.42 to 1.55 at tt and 0.91 to 1.03 at ff_cold. This is not an attempt at the row. It remains open, and the fix must still make a selected and an idle plate match at every temperature.
