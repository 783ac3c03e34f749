`timescale 1ns / 1ps

module tb_mode;

  localparam real FAST_PERIOD = 50.0;
  localparam real HOLD_PERIOD = 500.0;
  localparam real SETTLE_LIMIT = 2 * HOLD_PERIOD + 3 * FAST_PERIOD;
  localparam real MIN_PULSE = FAST_PERIOD / 2 - 0.001;
  localparam int START_EDGES = 130;

  logic en = 0, mode = 0, clk_fast = 0, clk_hold = 0;
  wire  clk, run, full, dis, boot;

  raise_ctrl dut (.*);

  integer seed = 7;

`include "tally.svh"

  function automatic real random_delay(input int tenths);
    return ($unsigned($random(seed)) % tenths) / 10.0 + 0.07;
  endfunction

  // free-running clocks with an unrelated phase
  real fast_rose_at = -1, hold_rose_at = -1;

  always #(FAST_PERIOD / 2) begin
    if (!clk_fast) fast_rose_at = $realtime;
    clk_fast = ~clk_fast;
  end

  initial begin
    #13.3;
    forever #(HOLD_PERIOD / 2) begin
      if (!clk_hold) hold_rose_at = $realtime;
      clk_hold = ~clk_hold;
    end
  end

  // expected selection and the last sample that disagreed with it
  bit  want_fast = 1;
  real changed_at = 0, clk_bad_at = 0, full_bad_at = 0;

  initial begin
    #0.5;
    forever begin
      #1;
      if (en === 1'b1) begin
        if (clk !== (want_fast ? clk_fast : clk_hold)) clk_bad_at = $realtime;
        if (full !== want_fast) full_bad_at = $realtime;
        if (dis !== 1'b0) check(0, "dis high while enabled");
      end
    end
  end

  task automatic select(input bit fast);
    want_fast = fast;
    changed_at = $realtime;
  endtask

  task automatic judge(input string phase);
    check(clk_bad_at - changed_at <= SETTLE_LIMIT,
          $sformatf("%s: clk settled %0.1f ns after the change", phase, clk_bad_at - changed_at));
    check(full_bad_at - changed_at <= SETTLE_LIMIT,
          $sformatf("%s: full settled %0.1f ns after the change", phase, full_bad_at - changed_at));
  endtask

  // pulse widths and source of every clk pulse
  real rose_at = -1, fell_at = -1;

  always @(clk) if (en === 1'b1) begin
    if (clk === 1'b1) begin
      check((fast_rose_at == $realtime) != (hold_rose_at == $realtime), "clk rose without exactly one source edge");
      check(full === (fast_rose_at == $realtime), "full does not match the clock on clk");
      if (fell_at >= 0)
        check($realtime - fell_at >= MIN_PULSE, $sformatf("low pulse of %0.3f ns", $realtime - fell_at));
      rose_at = $realtime;
    end else if (clk === 1'b0) begin
      if (rose_at >= 0)
        check($realtime - rose_at >= MIN_PULSE, $sformatf("high pulse of %0.3f ns", $realtime - rose_at));
      fell_at = $realtime;
    end else begin
      check(0, "clk unknown");
    end
  end

  // clk_fast edges seen before run rose
  int fast_edges = 0, run_edge = 0;

  always @(posedge clk_fast) if (en === 1'b1) begin
    fast_edges++;
    #1 if (run === 1'b1 && run_edge == 0) run_edge = fast_edges;
  end

  initial begin
    for (int round = 0; round < 3; round++) begin
      mode = 0;
      #(2000 + random_delay(997));
      check(run === 1'b0 && dis === 1'b1 && full === 1'b1 && clk === 1'b0, "outputs wrong while disabled");

      // enable, fast start
      fast_edges = 0;
      run_edge = 0;
      rose_at = -1;
      fell_at = -1;
      en = 1;
      select(1);
      #0.001 check(dis === 1'b0, "dis did not fall with en");

      // hold as requested once the start-up count is out
      wait (fast_edges == START_EDGES);
      judge($sformatf("round %0d start", round));
      check(run_edge == 2, $sformatf("run rose after %0d clk_fast edges", run_edge));
      select(0);
      #(8000 + random_delay(10000));
      judge($sformatf("round %0d hold", round));

      for (int step = 0; step < 3; step++) begin
        #(random_delay(4999));
        mode = (step % 2 == 0);
        select(mode);
        #(8000 + random_delay(10000));
        judge($sformatf("round %0d %s", round, mode ? "fast" : "hold"));
      end

      // disable
      en = 0;
      #0.001 check(run === 1'b0 && dis === 1'b1, "run or dis did not follow en at once");
    end

    $display("tb_mode: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_mode failed");
    $finish;
  end

endmodule
