# CI time

CI runs `make test` on a clean clone, and with it `signoff run` on signoff/scpa.toml and signoff/cap_array.toml. The whole check must stay under 110 CPU-minutes (user plus system) on the CI machine and must finish within 120 minutes of wall time on a machine of 2 cores, which may run at half the speed of the development machine.

.ci/run on a clean clone of commit 42de59f, with an empty HOME and measured with `/usr/bin/time -v`, took 14 min 41 s of wall time and 103.3 CPU-minutes (102.3 user and 1.0 system) on the 8 cores of the development machine. On the same machine and the same day, a clean clone of commit 4b22b5a, the tree before the die netlist, took 13 min 5 s and 87.0 CPU-minutes (86.2 user and 0.8 system). A later clean run of commit 61ebca8, with the same simulations and every figure the same, took 12 min 27 s and 86.8 CPU-minutes (86.0 user and 0.9 system), so the 16.3 CPU-minutes (19 %) between the first two runs lie within the scatter between runs. A clean run of commit 9e85414, which changes documents only, took 15 min 33 s and 108.3 CPU-minutes (107.4 user and 0.9 system) later that day, 1.25 times the run of commit 61ebca8, and doc/rows.py writes the same Results by corner from it. Earlier clean runs of the same simulations took 108 to 130 CPU-minutes on the same kind of machine, so compare two commits only in runs side by side. At half the speed on 2 cores, 103 CPU-minutes would take about 103 minutes of wall time, within the 120 minutes with little margin.

Almost all of that time goes into the long transients of signoff/scpa.toml. Each of them runs at the five corners, and linearity runs six mismatch samples at each, so one CPU-minute a run of linearity costs 30 CPU-minutes in CI.

## CPU time by testbench

The table gives the CPU time of one run at tt on the development machine, measured with `/usr/bin/time` around `signoff sim signoff/scpa.toml BENCH --corner tt -j 1` on the circuits of commit 42de59f (the die netlist with the switched feed) while up to five other runs shared the machine.

| Testbench | Runs in CI | CPU-s a run | All runs (CPU-min) |
| --- | --- | --- | --- |
| linearity | 30 | 43 | 22 |
| whole | 5 | 364 | 30 |
| tx | 5 | 200 | 17 |
| array_rf | 5 | 87 | 7 |
| model | 5 | 119 | 10 |
| sort | 5 | 91 | 8 |
| rx_startup | 5 | 27 (commit 5531936) | 2.3 |
| buffer_ac | 5 | 13 | 1.1 |
| settle | 5 | 9 | 0.8 |

The sort testbench is new with the die netlist. Its 132 phases cost about twice a linearity sample, because the sequencer runs in Icarus and its 25 output cells (sky130_fd_sc_hd__buf_2) sit between the sequencer and the core. A copy of its deck at tt, run with ngspice on a quieter machine, took 68 CPU-s, and 46 CPU-s with each of those cells replaced by 1 ohm, at Newton iterations within 7 % of each other. The die netlist first carried the same cells for every testbench, which made tx, array_rf and the model about a third dearer (array_rf 100 against 67 CPU-s in copies of its deck with and without them). The cells stand in for the sequencer's synthesised gates anyway, so only whole and sort, which run the sequencer, now carry them.

## Solver settings of the long transients

### linearity

The sequence, the tester clock of 50 kHz, the pin protection with its 100 pA of pad leakage, the 52 pF test load and the switch probes are unchanged. The deck now uses KLU, a reltol of 3e-3 and a maximum step of 20 us (one phase). Most time points sit on the edges of the 132 phases, so the step limit alone saves little, and the looser reltol halves the Newton iterations. The weights are read from settled levels, and the droop between them is a straight line, which any step integrates exactly.

The table compares the rows with the settings of commit b43b6fb on the same seed and sample, each at tt and at the sample that is worst in the CI run. Each difference must stay within a tenth of the row's margin, the distance of its worst figure from its limit (0.011 LSB for the major-carry DNL, 0.13 LSB for the envelope INL, 29 uV for the null steps).

| Corner and sample | Figure | Before | After | Difference |
| --- | --- | --- | --- | --- |
| tt, sample 1 | major-carry DNL (LSB) | 0.2769 | 0.2768 | -0.0001 |
| tt, sample 1 | envelope INL (LSB) | 1.1419 | 1.1419 | 0 |
| tt, sample 1 | null step P (uV) | 911.898 | 911.900 | +0.002 |
| tt, sample 1 | null step N (uV) | 913.311 | 913.312 | +0.001 |
| ff_cold, sample 2 | major-carry DNL (LSB) | 0.3878 | 0.3871 | -0.0007 |
| ff_cold, sample 2 | envelope INL (LSB) | 0.8144 | 0.8148 | +0.0004 |
| ss_hot, sample 1 | major-carry DNL (LSB) | 0.2364 | 0.2388 | +0.0024 |
| ss_hot, sample 1 | envelope INL (LSB) | 3.2898 | 3.2882 | -0.0016 |
| ss_hot, sample 1 | null step P (uV) | 1947.489 | 1947.489 | 0 |
| ss_cold, sample 1 | null step P (uV) | 793.178 | 793.189 | +0.011 |
| ss_cold, sample 1 | null step N (uV) | 794.527 | 794.387 | -0.140 |
| ss_cold, sample 3 | null step N (uV) | 794.372 | 794.399 | +0.027 |
| ss_cold, sample 3 | major-carry DNL (LSB) | 0.2480 | 0.2479 | -0.0001 |
| ff_hot, sample 2 | major-carry DNL (LSB) | 0.3865 | 0.3874 | +0.0009 |
| ff_hot, sample 2 | envelope INL (LSB) | 2.9969 | 2.9958 | -0.0011 |
| ff_hot, sample 1 | null step N (uV) | 2570.970 | 2570.962 | -0.008 |

The figures at ff_hot come from `signoff sim signoff/scpa.toml linearity --corner ff_hot --samples 2` on commits b43b6fb and 5e7bdd3. The others come from the decks that `signoff run signoff/scpa.toml` wrote on commit b43b6fb, run with ngspice as signoff runs them, once as written and once with the solver lines of commit 5e7bdd3, each followed by the testbench's own post scripts. All are from the extracted array with the other blocks' schematics. Note that ff_cold takes about twice the Newton iterations of the other corners, with either setting.

### whole

The tester now clocks TCK at 100 kHz only over the three phases of each step that the rows test_step_p and test_step_n read (reset, code zero and segment 1 of each side) and at 1 MHz over the 63 phases between them, which nothing reads and the logic testbench checks one by one. Sort mode ends 3 us after the N side's step as before. With the package, every edge of the sequence rang the die on its bond wires, and one run took up to 21 CPU-minutes. The die now sorts on the probe card, whose needles feed the pads directly, and the bond wires take over at 137.5 us, when the board is attached. Transmit starts at 150 us, 12.5 us later, so that the top plates' DC feed has settled. KLU is not used, because with the package it took more Newton iterations a step than the default solver, and in tx and array_rf it failed to find the operating point or the first time steps at some corners.

The tester's adc_bridge now switches at VDD/2 with no unknown band, because an unknown inside a fast TCK ramp steps the sequencer twice (Test sequencer, Verification).

A reltol of 3e-3 would have saved another third, but it moved the power step at ss_hot by 0.036 dB, against a tenth of the margin of 0.035 dB, so the deck keeps the default.

| Corner | Figure | Before | After | Difference | Allowed |
| --- | --- | --- | --- | --- | --- |
| tt | power step error (dB) | 0.0511 | 0.0511 | 0 | 0.045 |
| tt | test step P (mV) | 78.544 | 78.544 | 0 | 1.2 |
| tt | test step N (mV) | 78.495 | 78.737 | +0.242 | 1.2 |
| ss_hot | power step error (dB) | 0.1550 | 0.1550 | 0 | 0.035 |
| ss_hot | test step P (mV) | 73.756 | 73.756 | 0 | 1.2 |
| ss_hot | test step N (mV) | 73.711 | 73.909 | +0.198 | 1.2 |
| ff_hot | power step error (dB) | 0.0674 | 0.0674 | 0 | 0.035 |
| ff_hot | test step P (mV) | 83.242 | 83.242 | 0 | 1.2 |
| ff_hot | test step N (mV) | 83.185 | 83.479 | +0.294 | 1.2 |

The figures at tt and ff_hot come from `signoff sim signoff/scpa.toml whole` on commits b43b6fb and ab3a744, and those at ss_hot from the same command on commit b43b6fb and from the deck of commit ab3a744 run with ngspice as signoff runs it (extracted array, other blocks schematic). At ss_cold and ff_cold, which were not compared, `signoff sim signoff/scpa.toml whole` on commit ab3a744 gives a power step error of 0.0617 and 0.0091 dB and test steps of 73.42 and 73.58 mV and of 82.80 and 83.04 mV (P and N). The N step reads about 0.2 to 0.3 mV more than before, because the N top plate now waits 100 us instead of 660 us for its turn and starts from a slightly different level.

### rx_startup and settle

The receiver start-up testbench now steps at up to 50 ps instead of 10 ps and uses KLU. The start-up time moved by less than 0.01 ns, against a tenth of the margin of 90 ns, so the row is far from its limit either way. The step still resolves each clock edge well enough that the late duty, which decides which cycles count as clean, moves by less than 0.7 percentage points from its value at 10 ps.

| Corner | Figure | Before | After |
| --- | --- | --- | --- |
| tt | start-up (ns) | 72.082 | 72.089 |
| tt | late duty (%) | 49.53 | 49.05 |
| tt | receiver power (mW) | 0.9716 | 0.9753 |
| ss_cold | start-up (ns) | 94.428 | 94.434 |
| ss_cold | late duty (%) | 49.99 | 49.34 |
| ss_cold | receiver power (mW) | 0.7171 | 0.7169 |

The figures come from `signoff sim signoff/scpa.toml rx_startup --corner tt,ss_cold` on commit b43b6fb, and from its decks run with ngspice with the tran line and KLU of commit affb159 (schematic netlists).

The settle testbench takes about 8 CPU-seconds a run, so it keeps its settings.

## Settings for tx, array_rf and the model's transistor run

These decks used `tran 5p STOP` with no maximum step, so ngspice took at most 5 ps over 100 ns or more. The settings below were tried on copies of the decks outside the repository, at tt, ss_hot and ff_hot, against the figures of commit b43b6fb, before the package was added. The decks now take the maximum step of the table without KLU, which fails on the package as described under whole.

| Testbench | Recommended | CPU-s a run at tt, before | after |
| --- | --- | --- | --- |
| tx | `tran 5p 100n 0 10p` and `.option klu` | 197 | 81 |
| array_rf | `tran 5p 115n 0 20p` and `.option klu` | 226 | 54 |
| model, transistor run | `tran 5p STOP 0 10p` and `.option klu` | 155 | 68 |

KLU changes no figure beyond the fourth digit and saves about a fifth of the CPU time on its own. A step of 20 ps would serve tx as well except for the second harmonic, which moved by 0.17 dB at tt and 0.30 dB at ff_hot against a tenth of its margin of 0.095 dB, and the model, whose worst error moved by 0.022 dB at tt against 0.009 dB. The CPU times before come from the decks of commit b43b6fb run with ngspice as signoff runs them (array_rf from `signoff sim signoff/scpa.toml array_rf --corner tt,ss_hot,ff_hot`, the average of the three), so they carry the same scatter as the table above.

### tx

Allowed differences are a tenth of each row's margin. The protection rows take the limit of each temperature (0.29, 0.46 and 0.56 V), and protection_off_hot misses at ff_hot in both runs, since the fast corners take vddio at 3.0 V.

| Figure | Allowed | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pout_dbm | 0.084 | 9.8415 | 9.8370 | 7.8417 | 7.8350 | 10.2505 | 10.2499 |
| se_pct | 0.43 | 29.135 | 29.097 | 25.672 | 25.632 | 24.280 | 24.247 |
| pdc_mw | 0.69 | 33.093 | 33.102 | 23.698 | 23.698 | 43.631 | 43.684 |
| hd2_dbc | 0.095 | -49.698 | -49.789 | -39.054 | -39.067 | -45.063 | -45.130 |
| se6_pct | 0.23 | 15.816 | 15.794 | 12.702 | 12.681 | 13.160 | 13.142 |
| protection_forward_v | 0.011 to 0.020 | 0.25986 | 0.25973 | 0.17184 | 0.17155 | 0.41854 | 0.41928 |
| sub_min_v | 0.089 | 0.60935 | 0.60933 | 0.59350 | 0.59415 | 0.63360 | 0.63356 |
| sub_max_v | 0.21 | 2.6858 | 2.6859 | 2.4191 | 2.4191 | 2.9120 | 2.9124 |
| tap_excursion_v | 0.01 | 0 | 0 | 0 | 0 | 0 | 0 |

The figures before come from `signoff run signoff/scpa.toml` on commit b43b6fb, and those after from its tx decks run with ngspice with the tran line above (extracted array, other blocks schematic). The second harmonic at tt takes almost all of its allowance, so check it again if you change the step.

### array_rf

| Figure | Allowed | tt before | tt after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dnl_lsb | 0.044 | 0.4723 | 0.4672 | 0.7330 | 0.7280 | 0.3741 | 0.3802 |
| phase_step_deg | 0.149 | 0.509 | 0.539 | -0.267 | -0.232 | 0.319 | 0.393 |

The phase step at ff_hot takes half of its allowance. A step of 10 ps keeps every difference under 0.02 (dnl_lsb 0.4714, 0.7319 and 0.3730, phase_step_deg 0.517, -0.262 and 0.336) at 81 CPU-seconds a run, so fall back to it if a change to the array moves the phase further.

The figures before come from `signoff sim signoff/scpa.toml array_rf --corner tt,ss_hot,ff_hot` on commit b43b6fb, and those after from the same decks run with ngspice with the tran line above (extracted array, other blocks schematic).

### Model

The model's worst power error against the transistors moves because the transistor powers move, by up to -0.007 dB and by about the same at every code.

| Corner | Allowed | err_db before | err_db after | Power at code 1023 before | after |
| --- | --- | --- | --- | --- | --- |
| tt | 0.0092 | 0.0969 | 0.1013 | 9.8415 | 9.8370 |
| ss_hot | 0.0092 | 0.2081 | 0.2147 | 7.8419 | 7.8352 |
| ff_hot | 0.0092 | 0.0878 | 0.0884 | 10.2505 | 10.2499 |

The figures before come from `signoff sim signoff/scpa.toml model --corner tt,ss_hot,ff_hot` on commit b43b6fb (model parameters from the blocks' schematics and the extracted array, transistors with the extracted array), and those after from the transistor deck of the same runs with the tran line above, compared with the same model curve.

## Measuring a testbench

To measure a testbench, run it alone on one core and read the user and system time:

    /usr/bin/time -v signoff sim signoff/scpa.toml linearity --corner tt --samples 2 -j 1

`--samples` takes 2 or more, so divide by the number of samples. Use the same corner and seed before and after a change, and compare every row that the testbench feeds at tt and at the row's worst corner. The Transient iterations and timepoints that `rusage everything` prints after the `tran` line are a steadier measure than CPU time on a shared machine.
