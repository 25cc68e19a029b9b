`timescale 1ns / 1ps

// The logic side of a whole-converter bench: the sequencer and the bench's tester, with one
// input vector and one output vector for d_cosim. The first signal of each vector in the
// deck is the most significant bit here. The Icarus shim of d_cosim carries at most 32 bits
// a port, so the tester sends its 18-bit input level two bits at a time into a shadow
// register in the deck and then loads it onto the input in one step.
module bench_top (
    input  logic [ 1:0] inputs,
    output logic [31:0] outputs
);

  logic clk, comp;
  assign clk  = inputs[1];
  assign comp = inputs[0];

  logic rst_n, pd, override_en, compare_en;
  logic [5:0] override_code;
  logic level_clock, level_load;
  logic [1:0] level_data;
  logic pd_a, cal, track, comp_en, drdy, cal_done, comp_out;
  logic [8:0] up, dn;
  logic [5:0] trim, trim_code;
  logic [9:0] dout;

  sar_sequencer sequencer (.*);

  tester tester (.*);

  assign outputs = {pd_a, cal, track, comp_en, up, dn, trim, level_clock, level_load, level_data};

endmodule
