# Model phase against code: the drivers' edges

At tt the transistors' output phase falls by 7.96 deg from code 1023 to code 64, while the model's falls by 2.05 deg (`signoff sim signoff/scpa.toml model --corner tt`, tx_phase_64_deg and model_phase_64_deg). The output power agrees within 0.103 dB at the same codes, so the gap is in the phase alone. array_rf shows the same trend on the transistors: the phase at code 128 is 2.5 deg behind that at 127, and the codes with the same number of segments (63, 64 and 127) lie within 0.3 deg of each other, so the phase follows the number of selected segments.

The model drives each selected plate with a fundamental of 2/pi VDD behind the mean switch resistance, which holds what a linear switch would do at the carrier. A slice is not linear on its edges. One slice_msb driven from the receiver at tt, with its bottom plate loaded by 100, 155, 225 and 300 fF to ground, moved the phase of its bottom-plate fundamental by 12.7 deg from the lightest to the heaviest load, where a 89 ohm resistor gives 5.8 deg (a transient of 12 periods, phasor over the last 6, run by hand). The edge of a selected plate sees its own parasitic and the segment capacitance in series with the rest of the top plate, because the series coil passes no harmonic current and the top plate follows the edges. At code 64 that is about 250 fF and at code 1023 about 180 fF, since most of the array then moves together. At the slope above, 70 fF of edge load is about 4.5 deg, which, with the 2 deg that the model already holds, accounts for most of the 8 deg.

Fix, not made here: give each selected plate a delay that grows with its edge load, taken from a transient of each slice at two loads at the corner. The model bench prints both phases, and no row holds them.
