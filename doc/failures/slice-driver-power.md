# Driver slices: switch resistance against driver power

The 70 ohm switch of an MSB segment carries about 62 um of gate, which costs about 0.25 mW per segment at 915 MHz before the chain and the drains are counted. One half takes 8.5 mW of driver power at tt and 12.6 mW at ff_hot, against the 4.5 mW of the plan's budget, and the system efficiency at ff_hot fell to 20.6 % with the first network.

Fix: the switch stays at 70 ohm, because the output power at ss_hot needs it, and the load was lowered instead (see the note on the output power). The driver power stays above the plan's budget and is recorded in the datasheet.
