`timescale 1ns / 1ps

// The production tester of the whole-converter benches. It drives power-down, the test
// inputs and the differential input level (in steps of 6.25 uV, shifted out three bits at a
// time), and prints what it sees as lines "REC tag ..." with times in ns, for the benches'
// post scripts. The bench is chosen when it is compiled, with -DSCENARIO="name".
module tester (
    input  logic              clk,
    input  logic              drdy,
    input  logic [9:0]        dout,
    input  logic              cal_done,
    input  logic [5:0]        trim_code,
    input  logic              comp_out,
    output logic              rst_n,
    output logic              pd,
    output logic              override_en,
    output logic [5:0]        override_code,
    output logic              compare_en,
    output logic              level_clock,
    output logic [2:0]        level_data
);

  // levels in 6.25 uV steps: one LSB is 250 of them
  localparam int UnitsPerLsb = 250;
  localparam int EdgeLevel = 126400;
  localparam int HighLevel = 112000;
  // bisection spans and steps: about 80 uV for raw offsets, 50 uV near a trimmed one
  localparam int WideSpan = 6400;
  localparam int WideSteps = 10;
  localparam int NarrowSpan = 1024;
  localparam int NarrowSteps = 8;
  localparam int EndSpan = 8192;
  localparam int EndSteps = 11;

  logic finished = 1'b0;

  initial begin
    rst_n = 1'b0;
    pd = 1'b1;
    override_en = 1'b0;
    override_code = 6'd32;
    compare_en = 1'b0;
    level_clock = 1'b0;
    level_data = 3'd0;
  end

  // the deck's shift register takes the top three bits first, on rising level_clock
  task automatic set_level(input int value);
    logic [17:0] word = 18'(value);
    for (int group = 5; group >= 0; group--) begin
      level_data = word[3*group+:3];
      #1 level_clock = 1'b1;
      #1 level_clock = 1'b0;
    end
  endtask

  // sweep codes from tools/sweep_levels.py
  function automatic int sweep_code(input int index);
    case (index)
      0: return 78;
      1: return 173;
      2: return 330;
      3: return 430;
      4: return 570;
      5: return 704;
      6: return 843;
      default: return 954;
    endcase
  endfunction

  function automatic int centre(input int code);
    return (code - 512) * UnitsPerLsb + UnitsPerLsb / 2;
  endfunction

  task automatic note(input string tag, input int value, input int other);
    $display("REC %s %0.3f %0d %0d", tag, $realtime, value, other);
  endtask

  task automatic release_power_down();
    @(posedge clk);
    #5 pd = 1'b0;
    note("release", 0, 0);
  endtask

  task automatic power_down();
    @(posedge clk);
    #5 pd = 1'b1;
    note("powerdown", 0, 0);
  endtask

  // one conversion at the given level, noted with its code
  task automatic convert(input int at, input int index);
    set_level(at);
    @(posedge drdy);
    note("code", index, dout);
  endtask

  // flip point of the comparator in compare mode: the level below which comp_out is 1
  task automatic bisect(input string tag, input int code, input int span, input int steps);
    int low = -span;
    int high = span;
    for (int step = 0; step < steps; step++) begin
      int middle = (low + high) >>> 1;
      set_level(middle);
      @(posedge drdy);
      if (comp_out) low = middle;
      else high = middle;
    end
    note(tag, code, (low + high) >>> 1);
    if (low == -span || high == span) note("unbracketed", code, low);
  endtask

  task automatic settle(input int decisions);
    repeat (decisions) @(posedge drdy);
  endtask

  initial begin
    #100 rst_n = 1'b1;

    case (`SCENARIO)
      // wake-up, the eight-level sweep and the full-scale ends
      "adc": begin
        set_level(centre(sweep_code(0)));
        #150 release_power_down();
        for (int repeat_index = 0; repeat_index < 3; repeat_index++) convert(centre(sweep_code(0)), 0);
        for (int index = 1; index < 8; index++) convert(centre(sweep_code(index)), index);
        convert(EdgeLevel, 8);
        convert(-EdgeLevel, 9);
      end

      // the same inputs after two wake-ups with power-down between
      "cycle": begin
        for (int wake = 0; wake < 2; wake++) begin
          set_level(centre(sweep_code(1)));
          #150 release_power_down();
          for (int index = 1; index < 6; index += 2) convert(centre(sweep_code(index)), index);
          power_down();
        end
      end

      // offsets at codes 31 and 32, +0.7 V converted, power-down, then the measured wake-up
      "trim": begin
        override_en = 1'b1;
        override_code = 6'd31;
        compare_en = 1'b1;
        #150 release_power_down();
        bisect("offset", 31, WideSpan, WideSteps);
        override_code = 6'd32;
        settle(2);
        bisect("offset", 32, WideSpan, WideSteps);
        compare_en = 1'b0;
        settle(1);
        convert(HighLevel, 0);
        power_down();
        override_en = 1'b0;
        compare_en = 1'b1;
        #150 release_power_down();
        wait (cal_done);
        note("searched", trim_code, 0);
        settle(1);
        bisect("offset", trim_code, NarrowSpan, NarrowSteps);
      end

      // the searched code, then overrides one step above and below it
      "override": begin
        int searched;
        compare_en = 1'b1;
        #150 release_power_down();
        wait (cal_done);
        searched = trim_code;
        note("searched", searched, 0);
        settle(1);
        bisect("offset", searched, NarrowSpan, NarrowSteps);
        power_down();
        override_en = 1'b1;
        override_code = 6'(searched < 63 ? searched + 1 : searched - 1);
        #150 release_power_down();
        bisect("offset", override_code, NarrowSpan, NarrowSteps);
        if (searched > 0 && searched < 63) begin
          override_code = 6'(searched - 1);
          settle(2);
          bisect("offset", override_code, NarrowSpan, NarrowSteps);
        end
      end

      // every code from 0 to 63, then the flip points at the ends and the middle
      "trimdac": begin
        override_en = 1'b1;
        override_code = 6'd0;
        compare_en = 1'b1;
        #150 release_power_down();
        // the string is open until the power-down synchroniser lets go
        repeat (4) @(negedge clk);
        // one code a cycle: the sequencer registers a code on the falling edge after it is set,
        // so the tap noted on an edge is that of the code set two edges before
        for (int code = 0; code < 66; code++) begin
          @(negedge clk);
          if (code >= 2) note("tap", code - 2, 0);
          if (code < 64) override_code = 6'(code);
        end
        for (int index = 0; index < 4; index++) begin
          override_code = index == 0 ? 6'd0 : (index == 3 ? 6'd63 : 6'(30 + index));
          settle(2);
          if (index == 0 || index == 3) bisect("offset", override_code, EndSpan, EndSteps);
          else bisect("offset", override_code, WideSpan, WideSteps);
        end
      end

      default: $display("REC unknown_scenario 0 0 0");
    endcase

    note("done", 0, 0);
    finished = 1'b1;
  end

endmodule
