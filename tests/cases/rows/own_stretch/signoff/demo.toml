# Demo configuration for the tests of doc/rows.py
include = "signoff/demo.limits.toml"

[[spec]]
name = "dc_power_typical"
figure = "tx.pdc_mw"
max = 40
unit = "mW"
about = "DC power at peak code"
corners = ["tt"]
reason = "typical only"
stretch = true
