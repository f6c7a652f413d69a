# Carrier receiver: duty cycle of the first output stage

The first receiver ended in a NAND of the clock and the inverted TEST with an 8 um PMOS. It gave 46.7 % duty on both phases, with CKP and CKN crossing at 0.70 V, because the pull-up into about 125 fF of slice load was slower than the stacked NMOS pull-down.

Fix: the last stage is an inverter (P 12 um, N 4.5 um) whose ratio centres the duty. The duty now lies between 49.0 and 50.3 % at every corner.
