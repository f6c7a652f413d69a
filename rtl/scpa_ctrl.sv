// SCPA test sequencer
`timescale 1ns / 1ps

module scpa_ctrl (
  input  logic        tck,
  input  logic        reset_n,
  input  logic        test_mode,
  input  logic [14:0] msb_code,
  input  logic [5:0]  lsb_code,
  output logic [14:0] msb,
  output logic [5:0]  lsb,
  output logic        test,
  output logic        rst,
  output logic        sel_p,
  output logic        sel_n,
  output logic        step_side,
  output logic [4:0]  step_weight,
  output logic [1:0]  step_phase,
  output logic        done
);

  // weights 0 to 14 are the segments, 15 to 20 LSB 0 to 5
  localparam logic [4:0] NULL_STEP = 5'd21;
  localparam logic [1:0] PHASE_RESET = 2'd0;
  localparam logic [1:0] PHASE_WEIGHT = 2'd2;

  logic        clear_n;
  logic        running, running_next;
  logic        done_next;
  logic        side_next;
  logic [4:0]  weight_next;
  logic [1:0]  phase_next;
  logic [20:0] enable, enable_next;

  // The sequence runs only while both inputs are high, so either one clears it without a TCK edge.
  assign clear_n = reset_n & test_mode;
  assign test = clear_n;

  // next step
  always_comb begin
    running_next = running;
    done_next = done;
    side_next = step_side;
    weight_next = step_weight;
    phase_next = step_phase;
    if (done) begin
      running_next = 1'b0;
    end else if (!running) begin
      running_next = 1'b1;
    end else if (step_phase != PHASE_WEIGHT) begin
      phase_next = step_phase + 2'd1;
    end else begin
      phase_next = PHASE_RESET;
      if (step_weight != NULL_STEP) begin
        weight_next = step_weight + 5'd1;
      end else begin
        weight_next = 5'd0;
        if (!step_side) begin
          side_next = 1'b1;
        end else begin
          side_next = 1'b0;
          running_next = 1'b0;
          done_next = 1'b1;
        end
      end
    end
  end

  // decode the enables of the next step
  always_comb begin
    enable_next = '0;
    if (running_next && phase_next == PHASE_WEIGHT && weight_next != NULL_STEP)
      enable_next[weight_next] = 1'b1;
  end

  // Decode every test-mode output ahead of its register, so that the core pins never glitch.
  always_ff @(posedge tck or negedge clear_n) begin
    if (!clear_n) begin
      running <= 1'b0;
      done <= 1'b0;
      step_side <= 1'b0;
      step_weight <= '0;
      step_phase <= PHASE_RESET;
      enable <= '0;
      sel_p <= 1'b0;
      sel_n <= 1'b0;
      rst <= 1'b1;
    end else begin
      running <= running_next;
      done <= done_next;
      step_side <= side_next;
      step_weight <= weight_next;
      step_phase <= phase_next;
      enable <= enable_next;
      sel_p <= running_next && !side_next;
      sel_n <= running_next && side_next;
      rst <= !running_next || phase_next == PHASE_RESET;
    end
  end

  // pass the baseband code in transmit
  assign msb = test ? enable[14:0] : msb_code;
  assign lsb = test ? enable[20:15] : lsb_code;

endmodule
