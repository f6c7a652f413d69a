// Sequencer reset test, RTL and gates
`timescale 1ns / 1ps

module tb_reset;

  logic        tck = 1'b0;
  logic        reset_n = 1'b1;
  logic        test_mode = 1'b1;
  logic [14:0] msb_code = 15'h4a53;
  logic [5:0]  lsb_code = 6'h2c;

  `include "pins.svh"

  pins_t rtl, gates;
  int    unknowns = 0;

  scpa_ctrl rtl_dut (
    .tck, .reset_n, .test_mode, .msb_code, .lsb_code,
    .msb(rtl.msb), .lsb(rtl.lsb), .test(rtl.test), .rst(rtl.rst), .sel_p(rtl.sel_p), .sel_n(rtl.sel_n),
    .step_side(rtl.step_side), .step_weight(rtl.step_weight), .step_phase(rtl.step_phase), .done(rtl.done)
  );

  scpa_ctrl_gates gate_dut (
    .tck, .reset_n, .test_mode, .msb_code, .lsb_code,
    .msb(gates.msb), .lsb(gates.lsb), .test(gates.test), .rst(gates.rst), .sel_p(gates.sel_p), .sel_n(gates.sel_n),
    .step_side(gates.step_side), .step_weight(gates.step_weight), .step_phase(gates.step_phase), .done(gates.done)
  );

  function automatic int unknown_bits(input pins_t pins);
    int count = 0;
    for (int k = 0; k < $bits(pins_t); k++) if (pins[k] !== 1'b0 && pins[k] !== 1'b1) count++;
    return count;
  endfunction

  // count the unknown outputs of both netlists
  task automatic check(input string where);
    int rtl_count = unknown_bits(rtl);
    int gate_count = unknown_bits(gates);
    $display("%s: %0d unknown in RTL (%b), %0d in gates (%b)", where, rtl_count, rtl, gate_count, gates);
    unknowns += rtl_count + gate_count;
  endtask

  // Assert the reset after time zero, because an initial value makes no edge on the asynchronous clear.
  initial begin
    #10ns reset_n = 1'b0;
    #100ns check("reset in test mode");
    test_mode = 1'b0;
    #100ns check("reset in transmit");
    reset_n = 1'b1;
    #100ns check("transmit");
    test_mode = 1'b1;
    #100ns check("test mode, before the first edge");
    tck = 1'b1;
    #100ns check("first edge");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
