// Sequencer testbench around the test-pin model
`timescale 1ns / 1ps

module tb_scpa_ctrl;

  localparam realtime PERIOD = 20us;
  localparam realtime START = 10us;
  localparam realtime GUARD = 100ns;
  localparam int WEIGHTS = 22;
  localparam int PHASES = 2 * WEIGHTS * 3;
  localparam real TOLERANCE = 0.1e-6;

  logic        tck = 1'b0;
  logic        reset_n = 1'b1;
  logic        test_mode = 1'b0;
  logic [14:0] msb_code = '0;
  logic [5:0]  lsb_code = '0;
  logic [14:0] msb;
  logic [5:0]  lsb;
  logic        test, rst, sel_p, sel_n;
  logic        step_side;
  logic [4:0]  step_weight;
  logic [1:0]  step_phase;
  logic        done;
  real         testout;

  `include "pins.svh"

  pins_t       gates;

  int  failures = 0;
  int  seed = 1;
  real code_zero [2][WEIGHTS];
  real weight_read [2][WEIGHTS];

  scpa_ctrl dut (.*);

  scpa_ctrl_gates gate_dut (
    .tck, .reset_n, .test_mode, .msb_code, .lsb_code,
    .msb(gates.msb), .lsb(gates.lsb), .test(gates.test), .rst(gates.rst), .sel_p(gates.sel_p), .sel_n(gates.sel_n),
    .step_side(gates.step_side), .step_weight(gates.step_weight), .step_phase(gates.step_phase), .done(gates.done)
  );

  scpa_testpin readout (
    .test(test), .rst(rst), .sel_p(sel_p), .sel_n(sel_n), .msb(msb), .lsb(lsb), .testout(testout)
  );

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("fail at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  function automatic logic [20:0] enables();
    return {lsb, msb};
  endfunction

  function automatic int enables_high();
    logic [20:0] high = enables();
    int count = 0;
    for (int k = 0; k < 21; k++) if (high[k] === 1'b1) count++;
    return count;
  endfunction

  // compare every output with its expected value
  task automatic expect_pins(input string where, input logic [20:0] enable_expected, input logic test_expected,
                             input logic rst_expected, input logic sel_p_expected, input logic sel_n_expected,
                             input logic side_expected, input logic [4:0] weight_expected,
                             input logic [1:0] phase_expected, input logic done_expected);
    if (enables() !== enable_expected) fail($sformatf("%s: enables %b, expected %b", where, enables(), enable_expected));
    if (test !== test_expected) fail($sformatf("%s: test %b", where, test));
    if (rst !== rst_expected) fail($sformatf("%s: rst %b", where, rst));
    if (sel_p !== sel_p_expected) fail($sformatf("%s: sel_p %b", where, sel_p));
    if (sel_n !== sel_n_expected) fail($sformatf("%s: sel_n %b", where, sel_n));
    if (step_side !== side_expected) fail($sformatf("%s: step_side %b", where, step_side));
    if (step_weight !== weight_expected) fail($sformatf("%s: step_weight %0d", where, step_weight));
    if (step_phase !== phase_expected) fail($sformatf("%s: step_phase %0d", where, step_phase));
    if (done !== done_expected) fail($sformatf("%s: done %b", where, done));
    if (gates !== {msb, lsb, test, rst, sel_p, sel_n, step_side, step_weight, step_phase, done})
      fail($sformatf("%s: gate-level netlist differs from the RTL", where));
  endtask

  task automatic expect_transmit(input string where);
    expect_pins(where, {lsb_code, msb_code}, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 5'd0, 2'd0, 1'b0);
  endtask

  task automatic expect_idle(input string where);
    expect_pins(where, '0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 5'd0, 2'd0, 1'b0);
  endtask

  task automatic expect_done(input string where);
    expect_pins(where, '0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 5'd0, 2'd0, 1'b1);
  endtask

  // expected pins of step n of the sequence
  task automatic expect_step(input int n);
    int side = n / (3 * WEIGHTS);
    int weight = (n / 3) % WEIGHTS;
    int phase = n % 3;
    logic [20:0] enable_expected = '0;
    string where = $sformatf("step %0d (side %0d, weight %0d, phase %0d)", n, side, weight, phase);
    if (phase == 2 && weight < WEIGHTS - 1) enable_expected[weight] = 1'b1;
    expect_pins(where, enable_expected, 1'b1, phase == 0, side == 0, side == 1, side[0], weight[4:0], phase[1:0],
                1'b0);
    if (phase == 2 && weight < WEIGHTS - 1 && enables_high() != 1) fail($sformatf("%s: not one enable", where));
    if ((phase != 2 || weight == WEIGHTS - 1) && enables() !== '0) fail($sformatf("%s: an enable is high", where));
  endtask

  task automatic random_code();
    msb_code = $random(seed);
    lsb_code = $random(seed);
  endtask

  task automatic clock_edge();
    tck = 1'b1;
    #(PERIOD / 2) tck = 1'b0;
  endtask

  // Read 1 ps after the model's own update on the same time step, to avoid a race.
  task automatic read_level(output real level);
    #1ps level = testout;
  endtask

  initial begin
    real level, model, null_step;
    real read [WEIGHTS - 1];

    // Assert the reset after time zero, because an initial value makes no edge on the asynchronous clear.
    $display("reset with the inputs known");
    msb_code = 15'h2aaa;
    lsb_code = 6'h15;
    test_mode = 1'b1;
    #10ns reset_n = 1'b0;
    #100ns expect_transmit("reset in test mode");
    test_mode = 1'b0;
    #100ns expect_transmit("reset in transmit");
    reset_n = 1'b1;

    // transmit
    $display("transmit: code passed through, TCK ignored");
    for (int k = 0; k < 40; k++) begin
      random_code();
      #10ns expect_transmit($sformatf("transmit code %0d", k));
      if (k % 4 == 0) begin
        tck = 1'b1;
        #10ns expect_transmit("transmit, TCK high");
        tck = 1'b0;
      end
      #40ns;
    end

    // idle in test mode
    #(5us - $realtime) test_mode = 1'b1;
    random_code();
    #100ns expect_idle("test mode before the first edge");

    // sequence
    $display("sequence: %0d steps from %.0f us", PHASES, START / 1000.0);
    #(START - $realtime);
    for (int n = 0; n < PHASES; n++) begin
      clock_edge();
      expect_step(n);
      random_code();
      #(PERIOD / 2 - GUARD);
      read_level(level);
      if (n % 3 == 1) code_zero[n / (3 * WEIGHTS)][(n / 3) % WEIGHTS] = level;
      if (n % 3 == 2) weight_read[n / (3 * WEIGHTS)][(n / 3) % WEIGHTS] = level;
      expect_step(n);
      #(GUARD - 1ps);
    end

    // done
    clock_edge();
    #1ns expect_done("done");
    repeat (3) clock_edge();
    #1ns expect_done("done after more edges");

    // leave sort mode without TCK
    test_mode = 1'b0;
    #100ns expect_transmit("test mode fallen after done");

    // reset and test mode falling within the sequence
    $display("reset and transmit within the sequence");
    test_mode = 1'b1;
    #100ns expect_idle("test mode again");
    repeat (8) clock_edge();
    #1ns expect_step(7);
    reset_n = 1'b0;
    #10ns expect_transmit("reset within the sequence");
    #100ns reset_n = 1'b1;
    #10ns expect_idle("reset released");
    repeat (3) clock_edge();
    #1ns expect_step(2);
    test_mode = 1'b0;
    #10ns expect_transmit("test mode fallen within a weight phase");
    tck = 1'b1;
    #10ns expect_transmit("TCK in transmit after the sequence");
    tck = 1'b0;

    // weights, less the null step
    $display("weights from the test pin against the model");
    for (int side = 0; side < 2; side++) begin
      null_step = weight_read[side][WEIGHTS - 1] - code_zero[side][WEIGHTS - 1];
      for (int k = 0; k < WEIGHTS - 1; k++) begin
        read[k] = weight_read[side][k] - code_zero[side][k] - null_step;
        model = readout.weight(side, k);
        if (read[k] - model > TOLERANCE || model - read[k] > TOLERANCE)
          fail($sformatf("side %0d weight %0d reads %.3f uV, model %.3f uV", side, k, read[k] * 1e6, model * 1e6));
      end
      $display("side %s: segment 1 %.4f mV, LSB 0 %.4f mV, null step %.4f mV", side == 0 ? "P" : "N",
               read[0] * 1e3, read[15] * 1e3, null_step * 1e3);
    end

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
