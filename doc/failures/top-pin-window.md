# Top-plate pins: no room for the kit's pad

The first cut left the pins unprotected and returned both top plates to 0 V through the network's coils. In tx at ff_cold each top plate swung from -2.62 to +2.56 V. The kit's analog pad, one bank of five 50 um^2 diodes to VSSIO and one to VDDIO, passes 1 uA at about -0.3 V and vddio + 0.45 V at 125 C, so it would have conducted on every negative half period. Its 0.36 pF would also have cut the output power at ss_hot to about 6.9 dBm.

Fix: three banks in series each way (spice/top_pin.spice), 0.145 pF a pin, and a DC level of about 0.91 VDD set by network_bias behind 20 pF DC blocks. The load at the top plates went from 100 to 84 ohm differential to win back the switched share that the protection takes, and later to 72 ohm (top-pin-network-load.md). doc/pin_protection.md has the window and the figures.
