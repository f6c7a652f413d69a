# Second harmonic after the switch balance

Balancing the final inverter of every slice (pull-up equal to pull-down, doc/failures/model-envelope-inl.md) moved the switching threshold of that inverter up, so its input had to rise further before BP fell. The fall at BP came 27 ps after the rise at tt (`signoff sim signoff/scpa.toml slice_delay --corner tt`, 227.7 ps rise against 254.3 ps fall for slice_msb), and the duty cycle of every bottom plate moved off 50 %. Both halves then carried the same second harmonic, which the network passes in part. The second harmonic at peak code rose from -64.7 to -41.0 dBc at tt and to -36.3 dBc at ss_cold (CI run of commit c71517c, extracted array, other blocks schematic).

Fix: the pull-up of the stage before the switch is 1.17 to 1.38 times wider in slice_msb and slice_lsb2 to slice_lsb5, so that BP rises and falls within 2 ps in slice_msb and within 12 ps in the sub-array bits at tt. That stage's heavier load delays the sub-array against the segments, so the channel length of the second stage of slice_lsb2 to slice_lsb5 was raised by 0.02 um to put skew_sub_ps back at 4.2 ps. After the fix, tx gives -50.1 dBc at tt and -44.1 dBc at ss_cold, and array_rf gives a phase step of 0.51 deg at tt and -0.04 deg at ss_cold (`signoff sim` on a scratch copy). The transmit carry moved from 0.86 to 0.94 LSB at ss_cold and stays in signoff/pending.
