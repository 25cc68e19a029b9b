`timescale 1ns / 1ps

// Runs a whole-converter bench's tester and sequencer around a behavioural array and
// comparator, to check a scenario's sequence before it goes to ngspice.
module tester_tb;

  localparam real Lsb = 0.8 / 512.0;
  localparam real Step = 1.173e-3;
  localparam real RawOffset = 7.3e-3;

  logic clk = 1'b0;
  logic comp = 1'b0;
  logic [31:0] outputs;

  bench_top dut (.inputs({clk, comp}), .outputs(outputs));

  always #31.25 clk = ~clk;

  logic cal, track, comp_en;
  logic [8:0] up, dn;
  logic [5:0] trim;
  logic level_clock, level_load;
  logic [1:0] level_data;
  logic [17:0] shadow_high = '0;
  logic [17:0] shadow_low = '0;
  logic signed [17:0] level = '0;
  assign {cal, track, comp_en, up, dn, trim, level_clock, level_load, level_data} = outputs[30:0];

  // the deck's shadow and input registers
  always @(posedge level_clock) begin
    shadow_high <= {shadow_high[16:0], level_data[1]};
    shadow_low <= {shadow_low[16:0], level_data[0]};
  end
  always @(posedge level_load) level <= level_data[1] ? shadow_high : shadow_low;

  // the input must not move while the array tracks
  always @(level)
    if (track && !cal && $realtime > 0) $display("REC moved_in_track %0.3f %0d 0", $realtime, level);

  real sampled = 0.0;
  always @(negedge track) sampled = cal ? 0.0 : real'(level) * 6.25e-6;

  function automatic real array_volts();
    real sum = 0.0;
    for (int i = 0; i < 9; i++) sum += (real'(up[i]) - real'(dn[i])) * Lsb * real'(1 << i);
    return sum;
  endfunction

  always @(posedge clk)
    if (comp_en) #2 comp = array_volts() - sampled > RawOffset + (real'(trim) - 31.5) * Step;

  initial begin
    #1;
    $display("REC raw_offset 0 %0d 0", $rtoi(RawOffset / 6.25e-6));
  end

  initial begin
    #100us;
    $display("REC timeout 0 0 0");
    $finish;
  end

  initial begin
    wait (dut.tester.finished);
    #100 $finish;
  end

endmodule
