# Top-plate pins: diode models that ngspice cannot run

Three attempts to simulate the diode stacks failed before the models in spice/top_pin.spice were settled.

- The n+ to pwell diode with its perimeter (area=50 pj=102) stops every transient with "timestep too small" once the junction is about 0.1 V forward. The sidewall of this model has php 0.29 V, and its charge breaks down in ngspice 45. The same happens with the model set's subcircuit form and with the 5 V variant. Fix: the sidewall is folded into the area (63 um^2, the same capacitance at 1.6 V reverse).
- The model set's subcircuit forms of the p+ to nwell diode and of the well diodes scale their series resistance to about 1e-11 ohm, so their current is resolved only in steps of about 10 uA. A stack with a floating node between two of them finds no operating point, or finds one with 19 nA of false leakage. Fix: the banks use the legacy diode cards, which the corner files also load, and the well junctions are left out.
- Averaging the current of the protection's supply legs over ten carrier periods was meant to show conduction. It read 0.2 uA in both directions at ss_hot and ff_hot, all of it the residue of 3 to 4 mA of displacement current at the ends of the window. Fix: tx and whole print the largest forward bias on any bank (protection_forward_v) instead.
