# Demo configuration with no included limits, for the tests of doc/rows.py
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "peak_output_power"
figure = "tx.pout_dbm"
min = 7
unit = "dBm"
about = "Peak output power into 50 ohm through the lumped network"

[[spec]]
name = "major_carry_dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"
about = "Major-carry DNL from the weights read at the test pin, no trim"
samples = 3

[[spec]]
name = "envelope_inl"
figure = "linearity.inl_lsb"
max = 2
unit = "LSB"
about = "Envelope INL, endpoint fit, on the model with the mismatch run's weights"

[[spec]]
name = "efficiency_6db_backoff"
figure = "tx.se6_pct"
min = 15
unit = "%"
about = "System efficiency at code 512 (6 dB back-off)"
stretch = true

[[spec]]
name = "dc_power_typical"
figure = "tx.pdc_mw"
max = 40
unit = "mW"
about = "DC power at peak code"
corners = ["tt"]
reason = "typical only"
