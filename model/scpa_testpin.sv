// SCPA test-pin readout model
`timescale 1ns / 1ps

// The top-plate total at sort, pin protection included, gives a segment step of 78.6 mV at 1.8 V.
// The leakage into each plate raises every phase by about 1 mV at TCK 50 kHz. SUB_PARASITIC is a round
// value, and the bridge is sized to it, so each LSB stays 1/64 of a segment apart from the set errors.
module scpa_testpin #(
  parameter real VDD = 1.8,
  parameter real UNIT = 11.4e-15,
  parameter real SUB_PARASITIC = 14.0e-15,
  parameter real TOP_TOTAL = 2.09e-12,
  parameter real LEAKAGE = 100.0e-12,
  parameter real UPDATE_NS = 10.0
) (
  input  logic        test,
  input  logic        rst,
  input  logic        sel_p,
  input  logic        sel_n,
  input  logic [14:0] msb,
  input  logic [5:0]  lsb,
  output real         testout
);

  localparam real VCM = VDD / 2.0;
  // bridge for one segment to equal 64 LSB
  localparam real BRIDGE = 9.0 * UNIT + SUB_PARASITIC / 7.0;

  real     base [2];
  realtime opened;
  logic    holding;

  // Give every weight of each side its own error, so that a swapped step or side reads wrong.
  function automatic real mismatch(input int side, input int index);
    return side == 0 ? 1.0 + 0.001 * (index + 1) : 1.0 - 0.0005 * (index + 1);
  endfunction

  function automatic real lsb_unit(input int side, input int bit_index);
    return (1 << bit_index) * UNIT * mismatch(side, 15 + bit_index);
  endfunction

  // effective capacitance of weight 0..20 at the top plate
  function automatic real capacitance(input int side, input int index);
    real sub_total;
    if (index < 15) return 8.0 * UNIT * mismatch(side, index);
    sub_total = SUB_PARASITIC + BRIDGE;
    for (int k = 0; k < 6; k++) sub_total += lsb_unit(side, k);
    return lsb_unit(side, index - 15) * BRIDGE / sub_total;
  endfunction

  // step of one weight at the test pin
  function automatic real weight(input int side, input int index);
    return VDD * capacitance(side, index) / TOP_TOTAL;
  endfunction

  function automatic real coupled(input int side);
    real sum = 0.0;
    for (int k = 0; k < 15; k++) if (msb[k] === 1'b1) sum += capacitance(side, k);
    for (int k = 0; k < 6; k++) if (lsb[k] === 1'b1) sum += capacitance(side, 15 + k);
    return sum;
  endfunction

  // top plate, with the leakage charge gathered since the reset opened
  function automatic real top_plate(input int side);
    real leak;
    if (rst !== 1'b0) return VCM;
    leak = LEAKAGE * ($realtime - opened) * 1.0e-9;
    return VCM + (VDD * (coupled(side) - base[side]) + leak) / TOP_TOTAL;
  endfunction

  // buffer off or no side selected reads 0 V
  function automatic real buffer_input();
    if (test !== 1'b1) return 0.0;
    if (sel_p === 1'b1 && sel_n === 1'b1) return (top_plate(0) + top_plate(1)) / 2.0;
    if (sel_p === 1'b1) return top_plate(0);
    if (sel_n === 1'b1) return top_plate(1);
    return 0.0;
  endfunction

  initial begin
    base[0] = 0.0;
    base[1] = 0.0;
    opened = 0.0;
    holding = 1'b1;
    testout = 0.0;
  end

  // The plates follow the enables at VCM while the reset is closed, and keep their charge once it opens.
  always @(test, rst, sel_p, sel_n, msb, lsb) begin
    if (rst !== 1'b0) begin
      base[0] = coupled(0);
      base[1] = coupled(1);
      holding = 1'b1;
    end else if (holding) begin
      opened = $realtime;
      holding = 1'b0;
    end
    testout = buffer_input();
  end

  // follow the leakage between events
  always #(UPDATE_NS) testout = buffer_input();

endmodule
