`timescale 1ns / 1ps

module tb_logic #(
  parameter real HOLD_PHASE = 0.0,
  parameter int  SEED = 1,
  parameter      CORNER = "tt",
  parameter int  BURSTS = 8
);

  localparam real FAST_PERIOD = 50.0;
  localparam real HOLD_PERIOD = 500.0;
  localparam real HANDOVER_LIMIT = 2 * HOLD_PERIOD + 3 * FAST_PERIOD;
  localparam real MIN_PULSE = FAST_PERIOD / 2 - 0.001;
  localparam int  RUN_EDGE = 2;
  localparam int  BOOT_EDGES = 32;
  localparam int  FORCED_EDGES = RUN_EDGE + 128;
  localparam real DISCHARGE_LIMIT = 2000.0;
  localparam real DISCHARGED = 0.2;
  localparam real VOUT_MIN = 3.2;
  localparam real HOLD_LOAD = 5e-6;
  localparam real BURST_LOAD = 50e-6;
  localparam real MODE_LEAD = 1500.0;

  logic en = 0, mode = 0, clk_fast = 0, clk_hold = 0;
  wire  clk, run, full, dis, boot;
  real  iload = 0.0;
  real  vout, idd;

  raise_ctrl dut (.*);

  raise_model #(.CORNER(CORNER)) model (
    .clk, .run, .full, .dis, .iload, .vout, .idd
  );

  integer seed = SEED;

`include "tally.svh"

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  // clocks
  // with HOLD_PHASE 0 every clk_hold edge falls on a clk_fast rising edge
  real fast_rose_at = -1, fast_fell_at = -1, hold_rose_at = -1, hold_fell_at = -1;

  initial begin
    #10;
    forever begin
      fast_rose_at = $realtime;
      clk_fast = 1;
      #(FAST_PERIOD / 2);
      fast_fell_at = $realtime;
      clk_fast = 0;
      #(FAST_PERIOD / 2);
    end
  end

  initial begin
    #(10 + HOLD_PHASE);
    forever begin
      hold_rose_at = $realtime;
      clk_hold = 1;
      #(HOLD_PERIOD / 2);
      hold_fell_at = $realtime;
      clk_hold = 0;
      #(HOLD_PERIOD / 2);
    end
  end

  // start-up: clk_fast edges since en rose
  int fast_edges = 0, run_edge = 0, boot_rose = 0, boot_fell = 0;

  always @(posedge clk_fast) if (en === 1'b1) begin
    fast_edges++;
    if (fast_edges == FORCED_EDGES) reselect();
    #0.001;
    if (run === 1'b1 && run_edge == 0) run_edge = fast_edges;
    if (boot === 1'b1 && boot_rose == 0) boot_rose = fast_edges;
    if (boot === 1'b0 && boot_rose != 0 && boot_fell == 0) boot_fell = fast_edges;
    if (fast_edges == FORCED_EDGES + 10) begin
      check(run_edge == RUN_EDGE, $sformatf("run rose at clk_fast edge %0d after en", run_edge));
      check(boot_rose == RUN_EDGE && boot_fell == RUN_EDGE + BOOT_EDGES,
            $sformatf("boot high from clk_fast edge %0d to %0d after en", boot_rose, boot_fell));
    end
  end

  // hand-over, judged at the enable change of the selected domain
  // the enables are the controller's own flops, since no port shows them
  bit  want_fast = 1, pending = 0, late = 0;
  real handover_from = 0, longest_to_fast = 0, longest_to_hold = 0;

  function automatic string domain(input bit fast);
    return fast ? "fast" : "hold";
  endfunction

  task automatic start_handover(input bit fast);
    want_fast = fast;
    pending = 1;
    late = 0;
    handover_from = $realtime;
  endtask

  task automatic reselect();
    bit fast;
    fast = mode === 1'b1 || fast_edges < FORCED_EDGES;
    if (fast != want_fast) start_handover(fast);
  endtask

  always @(mode) if (en === 1'b1) reselect();

  always @(dut.fast_on or dut.hold_on) if (en === 1'b1) begin
    if (dut.fast_on === 1'b1 && dut.hold_on === 1'b1)
      fail("both clock enables high");
    if ((want_fast ? dut.fast_on : dut.hold_on) === 1'b1 && (want_fast ? dut.hold_on : dut.fast_on) === 1'b0) begin
      if (pending) begin
        check($realtime - handover_from <= HANDOVER_LIMIT,
              $sformatf("hand-over to %s ended %0.1f ns after the request", domain(want_fast),
                        $realtime - handover_from));
        if (want_fast && $realtime - handover_from > longest_to_fast) longest_to_fast = $realtime - handover_from;
        if (!want_fast && $realtime - handover_from > longest_to_hold) longest_to_hold = $realtime - handover_from;
      end else if (!late)
        fail($sformatf("%s clock enabled with no hand-over under way", domain(want_fast)));
      pending = 0;
      late = 0;
    end else if (!pending && !late) begin
      fail($sformatf("clock enables changed to fast %b, hold %b with no hand-over under way",
                     dut.fast_on, dut.hold_on));
    end
  end

  // clk pulses
  // a pulse comes from a source when that clock rose at its start and fell
  // at its end; falling edges of the two clocks never coincide
  real clk_rose_at = -1, clk_fell_at = -1, full_changed_at = -1;
  bit  rose_with_fast, rose_with_hold;
  logic full_at_rise;

  always @(full) full_changed_at = $realtime;

  always @(posedge clk) begin
    #0.001 full_at_rise = full;
  end

  always @(clk) if (en === 1'b1) begin
    if (clk === 1'b1) begin
      if (clk_fell_at >= 0)
        check($realtime - clk_fell_at >= MIN_PULSE, $sformatf("clk gap of %0.3f ns", $realtime - clk_fell_at));
      clk_rose_at = $realtime;
      rose_with_fast = fast_rose_at == $realtime;
      rose_with_hold = hold_rose_at == $realtime;
    end else if (clk === 1'b0) begin
      if (clk_rose_at >= 0) begin
        bit from_fast, from_hold;
        from_fast = rose_with_fast && fast_fell_at == $realtime;
        from_hold = rose_with_hold && hold_fell_at == $realtime;
        check($realtime - clk_rose_at >= MIN_PULSE, $sformatf("clk pulse of %0.3f ns", $realtime - clk_rose_at));
        if (from_fast == from_hold)
          fail($sformatf("clk pulse from %0.3f ns follows %s", clk_rose_at,
                         from_fast ? "both clocks" : "neither clock alone"));
        else if (full_at_rise !== from_fast || (full_changed_at >= clk_rose_at && full_changed_at < $realtime))
          fail($sformatf("full is %b on a clk pulse from clk_%s", full_at_rise, domain(from_fast)));
      end
      clk_fell_at = $realtime;
    end else begin
      fail("clk unknown");
    end
  end

  // steady samples
  // vout is judged through the burst record once a dip ends
  bit  judging_vout = 0, in_dip = 0, watching_disabled = 0, disabled_wrong = 0;
  real dip_from, dip_low, burst_low = 1e9;

  always #1 begin
    if (pending && !late && $realtime - handover_from > HANDOVER_LIMIT + 1) begin
      fail($sformatf("hand-over to %s not ended %0.1f ns after the request", domain(want_fast),
                     $realtime - handover_from));
      pending = 0;
      late = 1;
    end

    if (en === 1'b1 && dis !== 1'b0) fail("dis high while enabled");
    if (en === 1'b0 && watching_disabled && !disabled_wrong
        && !(run === 1'b0 && dis === 1'b1 && full === 1'b1 && clk === 1'b0)) begin
      fail($sformatf("outputs while disabled: clk %b, run %b, full %b, dis %b", clk, run, full, dis));
      disabled_wrong = 1;
    end

    if (judging_vout && !(vout >= burst_low)) burst_low = vout;
    if (judging_vout && !(vout >= VOUT_MIN)) begin
      if (!in_dip) begin
        in_dip = 1;
        dip_from = $realtime;
        dip_low = vout;
      end
      if (!(vout >= dip_low)) dip_low = vout;
    end else if (in_dip) begin
      end_dip();
    end
  end

  task automatic end_dip();
    in_dip = 0;
    fail($sformatf("vout down to %0.3f V from %0.1f ns to %0.1f ns in the burst record",
                   dip_low, dip_from, $realtime));
  endtask

  // stimulus
  task automatic enable();
    #(uniform(0.1, 99.9));
    fast_edges = 0;
    run_edge = 0;
    boot_rose = 0;
    boot_fell = 0;
    clk_rose_at = -1;
    clk_fell_at = -1;
    iload = HOLD_LOAD;
    disabled_wrong = 0;
    en = 1;
    start_handover(1);
    #0.001 check(dis === 1'b0, "dis did not fall with en");
  endtask

  // the load is taken off so that only the stack discharges vout
  real longest_discharge = 0;

  task automatic disable_and_discharge();
    real charged, fell_at;
    charged = vout;
    en = 0;
    iload = 0.0;
    pending = 0;
    late = 0;
    watching_disabled = 1;
    #0.001 check(run === 1'b0 && dis === 1'b1, "run or dis did not follow en at once");
    fell_at = -1;
    for (int step = 1; step <= DISCHARGE_LIMIT; step++) begin
      #1;
      if (vout < DISCHARGED && fell_at < 0) fell_at = step;
    end
    if (charged > 1.0) begin
      check(fell_at >= 0, $sformatf("vout still %0.3f V %0.0f ns after en fell from %0.3f V", vout,
                                    DISCHARGE_LIMIT, charged));
      if (fell_at > longest_discharge) longest_discharge = fell_at;
    end
    #(uniform(500, 3000));
  endtask

  task automatic burst();
    mode = 1;
    #(MODE_LEAD + uniform(0, 1000));
    iload = BURST_LOAD;
    #(uniform(3000, 30000));
    iload = HOLD_LOAD;
    if (uniform(0, 1) > 0.5) #(uniform(1, 2000));
    mode = 0;
    #(uniform(2000, 40000));
  endtask

  task automatic flip_mode(input int times);
    repeat (times) begin
      #(uniform(1500, 5000));
      mode = !mode;
    end
  endtask

  initial begin
    #(2000 + uniform(0, 1000));

    // start in hold, settle, then the burst record
    mode = 0;
    enable();
    wait (fast_edges == FORCED_EDGES + 20);
    #(20000 + uniform(0, 5000));
    judging_vout = 1;
    repeat (BURSTS) burst();
    if (in_dip) end_dip();
    judging_vout = 0;
    disable_and_discharge();

    // start in fast, then quick turns both ways at the hold load
    mode = 1;
    enable();
    wait (fast_edges == FORCED_EDGES + 20);
    flip_mode(6);
    #(uniform(3000, 6000));
    disable_and_discharge();

    // en falls before run, in boot, inside the forced window and in a hand-over
    mode = 0;
    enable();
    #(uniform(1, 45));
    disable_and_discharge();
    enable();
    wait (fast_edges == RUN_EDGE + 20);
    disable_and_discharge();
    mode = 1;
    enable();
    wait (fast_edges == RUN_EDGE + 100);
    disable_and_discharge();
    enable();
    wait (fast_edges == FORCED_EDGES + 20);
    mode = 0;
    #(uniform(200, 900));
    disable_and_discharge();

    $display("FIGURE vout_burst_min_v %0.4f", burst_low);
    $display("FIGURE handover_fast_max_ns %0.1f", longest_to_fast);
    $display("FIGURE handover_hold_max_ns %0.1f", longest_to_hold);
    $display("FIGURE discharge_max_ns %0.1f", longest_discharge);
    $display("tb_logic: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // a bound in simulated time, should the stimulus hang
  initial begin
    #5ms;
    $fatal(1, "tb_logic: stimulus not finished after 5 ms");
  end

endmodule
