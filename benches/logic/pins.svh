// Sequencer outputs as one bundle
typedef struct packed {
  logic [14:0] msb;
  logic [5:0]  lsb;
  logic        test, rst, sel_p, sel_n, step_side;
  logic [4:0]  step_weight;
  logic [1:0]  step_phase;
  logic        done;
} pins_t;
