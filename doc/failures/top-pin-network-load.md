# Top-plate pins: network tuned for the schematic array

The first network with the pin protection (84 ohm differential, 20.0 nH series coils) was tuned for about 1.8 pF at each top plate and gave 7.89 dBm at ss_hot with the schematic array. Once the extracted array replaced it, about 0.18 pF more of wiring sat on each top plate, so the switched share fell and the coils were detuned. The tx run at ss_hot gave 6.83 dBm and 22.2 % system efficiency.

Fix: the series coils are 18.4 nH for about 2.0 pF, and the load at the top plates is 72 ohm differential (lattice Z0 72 ohm, L-match 72 to 50 ohm). The tx run at ss_hot then gave 7.88 dBm and 26.0 %.
