# Top-plate pins: envelope overshoot at the start of a burst

With the protection and the 72 ohm network, the tx run at ss_hot misses the row sub_node_low. SUB reaches -0.71 V, against the -0.3 V that keeps the drain junction of the SUB switch off. A scratch copy of the tx testbench that wrote SUB and the top plates over time shows where it happens. The top plates overshoot to -0.66 V in the first 5 ns of the burst, while the network's quality factor of about 2.4 builds up the envelope, and SUB follows them through the bridge to -0.70 V. SUB stays below -0.3 V until about 40 ns and then settles at -0.14 V, as the SUB switch restores its DC level to VCM. The top plates themselves stay inside the protection's 1 uA window (-0.88 V at 125 C) throughout.

This is not fixed. A lower quality factor would cost the output power that the protection's capacitance already took. The other way is a softer start of the burst, so that the envelope cannot overshoot, or a SUB switch that holds SUB closer to VCM during the first cycles.
