# Test buffer: PMOS headroom at ss_cold

With standard PMOS devices, the mirror load and the output driver need a source-gate voltage of 1.2 to 1.28 V at ss_cold. At 1.62 V this leaves no room for the input pair when the input sits at VDD/2 + 150 mV.

Fix: the mirror load and the driver are pfet_01v8_lvt.
