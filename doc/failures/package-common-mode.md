# Package: die floating on its bond wires

The first package model gave the die nothing towards the board's ground but its bond wires (four on VDD, four on VSS, one on VDDIO and one on each top plate). The decoupling held the core's own supply well, but the die as a whole rang against the board. In the tx testbench at tt (schematic netlists with the extracted array, decoupling in the core), VDD and VSS at the core each moved by 231 and 238 mV peak to peak in the steady part at code 1023, while VDD against VSS moved by only 31 mV. The two rails and VDDIO moved together, and the spectrum of their common mode peaked near 16.5 GHz, where the 5 ps time step gives only 12 points a period. The mode had no capacitance to the board's ground but strays, so nothing damped it.

Fix: the package model places the die on a grounded paddle. An insulating die attach under a 2 by 2 mm die (25 um of epoxy, relative permittivity 4) gives 5.7 pF from the substrate to the paddle, and the substrate from the taps to the back of the die adds about 10 ohm in series. With it, the tx testbench gave 55 and 41 mV peak to peak on VDD and VSS in the steady part at tt, and 108 and 96 mV at ff_hot. Copies of the first run's deck with 3 pF in series with 5 ohm, and with 10 pF alone, from VSS to the board's ground gave 73 and 31 mV on VDD at tt. The bounce of each rail against the board therefore depends on the die attach, and the real package's figures must replace these.

With the bottom-plate wiring, the fourth protection bank and code 1023 held for 100 ns, the CI runs of commits 5531936 and ab21a4c gave 236 mV peak to peak on VDD and VSS at ff_cold in the first 15 ns of a burst, against the 200 mV of row supply_bounce, while VDD against VSS stayed within 61 mV. The rails again move together, so the common mode of the die is still the cause. The datasheet then put the bounce down to the die ringing against the board and left its cause open. Reading the netlist of the extracted array shows another cause: its substrate node is tied to the simulator's ground, which in the transmit testbenches is the board's ground beyond the bond wires, while the package model puts the die's substrate on VSS. The bottom plates' coupling to the substrate therefore returns to the board without passing through the VSS wires. A scratch copy of the tx testbench at tt with that node on the array's VSS gave 35 mV peak to peak against 138 mV, 0.05 dB less output power and the top plates' extremes within 0.03 V (circuits of commit beef071, extracted array, other blocks schematic). The datasheet, the README and signoff/pending now say that the figures overstate the bounce for this reason. No fix is in place, and the row stands in signoff/pending until a run of the project's own with the substrate on VSS settles it.
