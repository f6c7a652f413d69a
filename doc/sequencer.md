# Test sequencer

The test sequencer scpa_ctrl (rtl/scpa_ctrl.sv) sits between the chip's baseband and tester on one side and the core's code and test pins on the other. In transmit it passes the baseband code to the MSB and LSB pins. At wafer sort it runs the weight sequence of the datasheet's Wafer sort section on the tester clock TCK and shows the current step on pins, so you can read every weight at TESTOUT without driving the core pins yourself. It is written in SystemVerilog for sky130_fd_sc_hd and goes through the stock OpenROAD flow.

The datasheet (doc/datasheet.md) gives its pins, the sort sequence, the timing that the tester must keep and how to turn the readings into weights. This note covers how the block is built and verified.

## Transmit

While test_mode is low, msb and lsb follow msb_code and lsb_code through a multiplexer, with no register and no dependence on TCK. TEST is low, RST is high so that the reset taps stay closed, SEL_P and SEL_N are low, and the step pins and done are low. The sequence state is cleared asynchronously while test_mode is low, so sort mode can end at any point without a TCK edge. A low reset_n gives the same outputs in either mode.

## Sequence

A running flag, the side, the weight (0 to 21) and the phase (0 to 2) are registers. The first TCK edge after test_mode rises sets the running flag and starts phase 0 of weight 0 on the P side. Each later edge advances the phase, then the weight, then the side. The edge after the last phase of the N side sets done and clears the running flag. Weights 0 to 14 enable msb[0] to msb[14], weights 15 to 20 enable lsb[0] to lsb[5], and weight 21 is the null step, which enables nothing.

## Timing

Every output in sort mode except TEST comes from a register that is loaded on the TCK rising edge from the decoded next step, so the core pins change once a phase and do not glitch. TEST is the AND of reset_n and test_mode, because it must rise before the first edge.

The rising edges of reset_n and test_mode release the registers' asynchronous clear, and that release is a recovery check against the next TCK edge, so the tester must change both away from a rising edge.

The flow constrains tck to a 20 ns period. At the tester's 10 us the slack would be almost the whole period whatever the logic did, so a 20 ns clock keeps the slack a measure of the logic itself. The inputs and outputs have 4 ns of external delay against tck, the outputs drive 20 fF, and every delay is derated by 5 % (early 0.95, late 1.05). The slow corner is sky130_fd_sc_hd ss at 100 C and 1.60 V, and the fast corner ff at -40 C and 1.95 V, the kit's Liberty files nearest to the block's own corners.

## Verification

The bench logic (benches/logic/run_logic.sh) maps the RTL onto sky130_fd_sc_hd with Yosys (typical Liberty) and runs two Icarus testbenches on the RTL and the gate-level netlist side by side, the cells from the kit's functional Verilog models.

The sequence testbench checks the transmit pass-through with random codes and TCK toggling, the idle state before the first edge, and the pins of all 132 phases against the expected sequence (enables, RST, selects, step pins and done). In every weight phase exactly one enable must be high, and none in a reset, code-zero or null-step phase. It then checks done, the return to transmit without TCK, and a reset and a fall of test_mode in mid-sequence. The gate-level outputs must equal the RTL outputs at every check. The core's test pin is replaced by the real-number model model/scpa_testpin.sv. It holds the top plates at VDD/2 during reset, then adds VDD times each enabled weight's effective capacitance over the top-plate total, with the LSBs reaching the top plate through the bridge, and a leakage of 100 pA into each plate. Each weight of each side carries a fixed error of its own, so a swapped step or side reads a wrong weight. The weights taken from the model's readings, less the null step, must match the model's own weights within 0.1 uV.

The reset test asserts reset_n with every input known, checks every output of both netlists for x or z in reset, in transmit, in sort mode before the first edge and after it, and prints the number of unknown output bits.

A bench fails if a compile or a simulation fails or if a testbench prints no figure. `make rtl` lints the RTL with Verilator and compiles it and the model with Icarus. `make logic` and `make flow` run the two benches through `signoff sim`.

## Results

The figures come from `signoff sim signoff/scpa.toml logic` and `signoff sim signoff/scpa.toml flow` on the RTL as committed with this page. The test-pin levels come from the model, not from the schematic.

| Figure | Value | Limit |
| --- | --- | --- |
| Testbench failures (bench_failures) | 0 | at most 0 |
| Unknown outputs after reset, RTL and gates (reset_unknowns) | 0 | at most 0 |
| Routing violations after detailed routing (route_violations) | 0 | at most 0 |
| Worst setup slack, slow and fast, 5 % derate (setup_slack_ns) | 9.379 ns | at least 0 ns |
| Worst hold slack, slow and fast, 5 % derate (hold_slack_ns) | 0.331 ns | at least 0 ns |
| Segment 1 read on the model, P side | 78.62 mV | |
| LSB 0 read on the model, P side | 1.226 mV | |
| Null step on the model | 0.957 mV | |

The routed block has 254 instances (34 registers) in a die of 5480 um^2. The flow took 75 and 95 s of wall time in two runs with NUM_CORES=2, and the logic bench about 6 s. The worst setup path runs from test_mode through the select of the output multiplexers to msb at the slow corner, and the worst hold path is between two registers at the fast corner.

The planted fault tests/faults/ctrl_null_step_skipped.patch makes each side wrap after LSB 5, so the null step is never run. Applied to a scratch copy, it gave bench_failures = 298 from benches/logic/run_logic.sh, against 0 on the clean copy. `signoff run` applies it as the fault sequencer_null_step against the row logic_bench.

The whole-circuit testbench (benches/whole.sp) runs the sequencer in Icarus through d_cosim, with sky130_fd_sc_hd__buf_2 cells between its outputs and the transistor-level core. It runs the P side and the first weight of the N side, then leaves sort mode and transmits at codes 1023 and 64, and the rows test_step_p and test_step_n read the first segment step of each side at TESTOUT. TCK runs at 100 kHz over the three phases of each step that the rows read and at 1 MHz over phases 3 to 65 in between, which nothing reads and the logic bench checks on every phase.

The testbench's tester inputs enter the digital side through an adc_bridge whose two thresholds are both at VDD/2. With the usual band between 30 % and 70 % of VDD, a time point inside a TCK ramp gives the sequence 0, X, 1, which Verilog counts as two rising edges, so the sequencer steps twice. At 1 MHz the solver put points inside the ramps often enough that the N side began 19 phases early in a run at tt with the old thresholds, and test_step_n read 0.2 mV.
