# Test sequencer

The test sequencer scpa_ctrl (rtl/scpa_ctrl.sv) sits between the chip's baseband and tester on one side and the core's code and test pins on the other. In transmit it passes the baseband code to the MSB and LSB pins. At wafer sort it runs the weight sequence of the datasheet's Test mode section on the tester clock TCK and shows the current step on pins, so you can read every weight at TESTOUT without driving the core pins yourself. It is written in SystemVerilog for sky130_fd_sc_hd and goes through the stock OpenROAD flow.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| tck | in | tester clock, 50 to 100 kHz, one phase a rising edge |
| reset_n | in | chip reset, asynchronous, active low |
| test_mode | in | sort mode from the tester |
| msb_code[14:0] | in | thermometer code from the baseband |
| lsb_code[5:0] | in | binary code from the baseband |
| msb[14:0], lsb[5:0] | out | enables to the core's MSB and LSB pins |
| test, rst, sel_p, sel_n | out | to the core's TEST, RST, SEL_P and SEL_N |
| step_side | out | side of the current phase, 0 for P and 1 for N |
| step_weight[4:0] | out | weight of the current phase (table below) |
| step_phase[1:0] | out | 0 reset, 1 code zero, 2 weight |
| done | out | high once both sides have run |

## Transmit

While test_mode is low, msb and lsb follow msb_code and lsb_code through a multiplexer, with no register and no dependence on TCK. TEST is low, RST is high so that the reset taps stay closed, SEL_P and SEL_N are low, and the step pins and done are low. The sequence state is cleared asynchronously while test_mode is low, so you can leave sort mode at any point without a TCK edge. A low reset_n gives the same outputs in either mode.

## Test sequence

When test_mode rises, TEST rises with it, RST stays high, and no enable or select is high until the first TCK rising edge. Each rising edge then advances one phase. The P side runs first with SEL_P high, then the N side with SEL_N high. On each side the weights run in this order:

| step_weight | Weight | Enable in the weight phase |
| --- | --- | --- |
| 0 to 14 | segment 1 to 15 | msb[0] to msb[14] |
| 15 to 20 | LSB 0 to 5 | lsb[0] to lsb[5] |
| 21 | null step | none |

Each weight takes three phases:

| step_phase | Phase | RST | Enables |
| --- | --- | --- | --- |
| 0 | reset | high | none |
| 1 | code zero | low | none |
| 2 | weight | low | exactly the one of the weight, none on the null step |

The sequence has 2 x 22 x 3 = 132 phases. The edge after the last phase of the N side sets done, with TEST and RST high and no enable or select. The sequencer stays there, whatever TCK does, until test_mode falls.

Read V0 at TESTOUT at the end of each code-zero phase and V1 at the end of the following weight phase, just before the next TCK edge. The weight is V1 - V0 less the V1 - V0 of the same side's null step, which removes the leakage rise that every phase shares.

## Timing

At TCK 50 kHz with the first rising edge at 10 us, phase n (counted from 0) begins at 10 + 20 n us and done is set at 2650 us. This is the timing of the linearity testbench. Every output in sort mode except TEST comes from a register that is loaded on the TCK rising edge from the decoded next step, so the core pins change once a phase and do not glitch. TEST is the AND of reset_n and test_mode, because it must rise before the first edge.

The rising edges of reset_n and test_mode release the registers' asynchronous clear, and that release is a recovery check against the next TCK edge. Change both inputs away from a rising TCK edge.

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

The whole-circuit testbench still drives the core's test pins directly, and the sequencer has not yet been simulated with the transistor-level core through d_cosim.
