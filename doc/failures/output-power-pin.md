# Output power: the top-plate pin was not in the budget

The first transmit run gave 9.26 dBm at tt and 7.77 dBm at ss_hot with a 140 ohm differential load, about 1 dB below the plan. The plan's figure leaves out the 0.2 pF of each TOP pin, which stays on the top plate in transmit. With about 1.46 pF of array, the switched share of the top-plate capacitance drops to 0.86, and the output power by 1.3 dB. The system efficiency at ff_hot was 20.6 %.

Fix: the load at the top plates is 100 ohm differential (50 ohm a half). The lattice balun now has a Z0 of 100 ohm and the L-match still takes 100 ohm to 50 ohm. The network's quality factor rises from 1.7 to 2.3, which costs about 0.2 dB of detuning at the capacitor corners. The tx run at every corner then gave 8.18 dBm at ss_hot and 23.6 % at ff_hot.
