# Top-plate pins: no room at vddio 3.0 V with VDD 1.98 V

The corners first paired the pad ring's supply with the core's, 3.0 V with 1.62 V and 3.6 V with 1.98 V. The two are independent supplies, and once ff_hot took vddio at 3.0 V the tx testbench missed protection_off_hot. TOP_P reached 4.256 V, which forward biased every bank of the stack to vddio by 0.419 V against the 0.29 V at which a bank passes 1 uA at 125 C (`signoff run signoff/scpa.toml` on commit b43b6fb, extracted array, other blocks schematic). With three banks the stack leaves the top plates -0.88 V to vddio + 1.07 V at 125 C, 4.95 V in all, and they swing 4.78 to 4.92 V peak to peak at ff_hot. No DC level fits that window with margin, so moving the DC level alone could not fix it.

Fix: four banks in each stack and a lower DC level. On the row's 0.29 V a bank the window at 125 C and vddio 3.0 V becomes -1.16 V to 4.16 V. network_bias feeds each top plate through 200 kohm, the same res_high_po as a reset tap, instead of 50 kohm, which puts the DC level at 0.756 VDD (1.50 V at 1.98 V) in the middle of that window and costs less output power. The fourth bank raises the clamp voltage at 1 A from 10.7 to 14.3 V and lowers the pin's capacitance from 144 to 112 fF. With the protection alone changed, tx at ff_hot gave a largest forward bias of 0.258 V, and 0.251 V once the package and the wiring resistance were in (`signoff sim signoff/scpa.toml tx --corner ff_hot`, commits 86e14ef and a13200b).

The tx testbench also held code 1023 for 45 ns only, while SUB restores its DC level through its reset switch with a time constant of up to 160 ns. A scratch run that held code 1023 for 500 ns showed SUB still falling after 45 ns, from 0.58 V at the start to 0.42 V at 500 ns at ss_hot, and the top plates' DC level settling over microseconds. tx now holds code 1023 for 100 ns, reads the extremes at the burst's start and over its last 40 ns, and takes the top plates' steady extremes from the operating point, because their bias network is linear. doc/pin_protection.md gives the window and the figures.

Two statements built on this fix held under fewer conditions than the documents gave. First, 0.756 VDD is the ratio of the resistors alone. The transmission gate of each reset tap sits in series with its 200 kohm and is only weakly on near mid-rail, so the operating point of the tx testbench puts the top plates at 0.765 VDD at ff_hot, 0.780 VDD at tt and 0.835 VDD at ss_cold (CI run of commit 61ebca8, extracted array, other blocks schematic). At ff_hot that is still the middle of the window. Second, the tx testbench builds the network's capacitors from the kit's MIM device, which follows the die's capacitor corner. A scratch copy at ff_hot with fixed parts of the datasheet's values (20, 2.42 and 1.60 pF) raised the largest forward bias at the start of a burst from 0.252 to 0.286 V, 4 mV under the 0.29 V limit, with 10.46 dBm and 23.5 % system efficiency (circuits of commit beef071, extracted array, other blocks schematic). The datasheet, doc/pin_protection.md and the README now state both conditions.
