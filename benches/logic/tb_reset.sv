`timescale 1ns / 1ps

module tb_reset;

  logic en = 1'bx, mode = 1'bx, clk_fast = 1'bx, clk_hold = 1'bx;
  wire  clk, run, full, dis, boot;

  raise_ctrl dut (.*);

  integer seed = 11;

`include "tally.svh"

  // clocks and mode, each may be stopped at x
  bit fast_running = 0, hold_running = 0, mode_random = 0;

  always #25 clk_fast = fast_running ? (clk_fast === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
  initial begin
    #13.3;
    forever #250 clk_hold = hold_running ? (clk_hold === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
  end

  always #37.1 if (mode_random) begin
    case ($unsigned($random(seed)) % 3)
      0: mode = 1'b0;
      1: mode = 1'b1;
      default: mode = 1'bx;
    endcase
  end

  // sampling
  // every output is sampled each nanosecond and on each of its changes
  int  samples = 0, unknowns = 0;
  bit  watching = 0, disabled = 0, disabled_wrong = 0;

  task automatic sample();
    samples++;
    // reduction xor, because $isunknown of a wire concatenation is wrong in this simulator
    if (^{clk, run, full, dis, boot} === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0.3f ns: clk %b, run %b, full %b, dis %b, boot %b", $realtime, clk, run, full, dis, boot);
    end
    if (disabled && !disabled_wrong && {clk, run, full, dis, boot} !== 5'b00110) begin
      fail($sformatf("outputs while disabled: clk %b, run %b, full %b, dis %b, boot %b", clk, run, full, dis, boot));
      disabled_wrong = 1;
    end
  endtask

  always #1 if (watching) sample();

  always @(clk or run or full or dis or boot) if (watching) sample();

  initial begin
    // unknown start, then toggling inputs
    // en is never low here, so every flop is still unknown when reset comes
    #100;
    fast_running = 1;
    hold_running = 1;
    mode_random = 1;
    repeat (6) #(37 + $unsigned($random(seed)) % 50) en = $random(seed) ? 1'b1 : 1'bx;
    #200;

    // reset with the clocks running
    en = 0;
    #0.001;
    watching = 1;
    disabled = 1;
    sample();
    #3000;

    // reset with the clocks stopped at x
    fast_running = 0;
    hold_running = 0;
    #1000;
    fast_running = 1;
    hold_running = 1;
    #1000;

    // release, start-up, hold, fast
    mode_random = 0;
    mode = 1;
    #113.7;
    disabled = 0;
    en = 1;
    #8000;
    mode = 0;
    #3000;
    mode = 1;
    #3000;

    // reset again with x on mode
    en = 0;
    mode = 1'bx;
    #0.001;
    disabled = 1;
    disabled_wrong = 0;
    #3000;

    watching = 0;
    $display("tb_reset: %0d samples, %0d unknown, %0d failures", samples, unknowns, failures);
    $finish;
  end

endmodule
