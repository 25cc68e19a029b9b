`timescale 1ns / 1ps

// Reset test of sar_sequencer: from power-up with every register unknown, reset is asserted with
// pd high in one copy and low in the other, then released. Every output bit must be 0 or 1 at
// every clock edge from the first edge after reset is asserted.
module logic_reset_tb;

  localparam real Period = 62.5;
  localparam int Outputs = 47;
  localparam int ResetCycles = 20;
  localparam int RunCycles = 120;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] pd;
  logic [1:0] comp;
  logic [Outputs-1:0] outputs[2];
  bit   [Outputs-1:0] seen_unknown[2];

  always #(Period / 2) clk = ~clk;

  for (genvar i = 0; i < 2; i++) begin : copy
    logic pd_a, cal, track, comp_en, drdy, cal_done, comp_out;
    logic [8:0] up, dn;
    logic [5:0] trim, trim_code;
    logic [9:0] dout;

    sar_sequencer dut (
        .clk,
        .rst_n,
        .pd(pd[i]),
        .override_en(1'b0),
        .override_code(6'd0),
        .compare_en(1'b0),
        .comp(comp[i]),
        .pd_a,
        .cal,
        .track,
        .comp_en,
        .up,
        .dn,
        .trim,
        .dout,
        .drdy,
        .cal_done,
        .trim_code,
        .comp_out
    );

    assign outputs[i] = {pd_a, cal, track, comp_en, up, dn, trim, dout, drdy, cal_done, trim_code, comp_out};
  end

  // decisions from a fixed-seed generator, so the awake copy searches and converts
  integer decision_seed = 5;

  always @(posedge clk) comp <= #2 2'($random(decision_seed));

  function automatic string output_name(input int position);
    if (position == 46) return "pd_a";
    if (position == 45) return "cal";
    if (position == 44) return "track";
    if (position == 43) return "comp_en";
    if (position >= 34) return $sformatf("up[%0d]", position - 34);
    if (position >= 25) return $sformatf("dn[%0d]", position - 25);
    if (position >= 19) return $sformatf("trim[%0d]", position - 19);
    if (position >= 9) return $sformatf("dout[%0d]", position - 9);
    if (position == 8) return "drdy";
    if (position == 7) return "cal_done";
    if (position >= 1) return $sformatf("trim_code[%0d]", position - 1);
    return "comp_out";
  endfunction

  function automatic string pd_level(input int copy_index);
    if (copy_index == 1) return "high";
    return "low";
  endfunction

  task automatic look(input string phase);
    for (int i = 0; i < 2; i++)
      for (int b = 0; b < Outputs; b++)
        if ((outputs[i][b] === 1'bx || outputs[i][b] === 1'bz) && !seen_unknown[i][b]) begin
          seen_unknown[i][b] = 1'b1;
          $display("unknown %s with pd %s at %0.1f ns, %s", output_name(b), pd_level(i), $realtime, phase);
        end
  endtask

  initial begin
    int unknown;
    bit searched;

    // power-up: rst_n, pd and comp are undriven until reset is asserted between clock edges
    searched = 1'b0;
    rst_n = 1'bx;
    pd    = 2'bxx;
    comp  = 2'bxx;
    #10;
    rst_n = 1'b0;
    pd    = 2'b10;

    @(posedge clk or negedge clk);
    look("in reset");
    repeat (2 * ResetCycles) begin
      @(posedge clk or negedge clk);
      #1 look("in reset");
    end

    #5 rst_n = 1'b1;
    repeat (2 * RunCycles) begin
      @(posedge clk or negedge clk);
      #1 look("after release");
      if (copy[0].cal_done === 1'b1) searched = 1'b1;
    end
    if (!searched) $fatal(1, "logic_reset_tb: the copy with pd low did not finish a search after release");

    unknown = 0;
    for (int i = 0; i < 2; i++) for (int b = 0; b < Outputs; b++) unknown += seen_unknown[i][b];
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
