`timescale 1ns / 1ps

module raise_bursts #(
  parameter CORNER = "tt",
  parameter real VDD = CORNER == "slow" ? 1.08 : 1.2,
  parameter real RECORD_US = 2000.0,
  parameter real PERIOD_US = 250.0,
  parameter real BURST_US = 100.0,
  parameter real LEAD_US = 1.5,
  parameter real FIRST_US = 20.0,
  parameter real BURST_LOAD = 50e-6,
  parameter real HOLD_LOAD = 5e-6
);

  localparam real T_EN = 100.0;

  logic en, mode = 0, clk_fast = 0, clk_hold = 0;
  wire  clk, run, full, dis, boot;
  real  iload = 0.0, vout, idd;

  raise_ctrl ctrl (.*);
  raise_model #(.CORNER(CORNER)) model (.*);

  // clocks from 10 ns after en, as on the benches
  initial begin
    #(T_EN + 10.0);
    forever begin
      clk_fast = ~clk_fast;
      #25;
    end
  end

  initial begin
    #(T_EN + 10.0);
    forever begin
      clk_hold = ~clk_hold;
      #250;
    end
  end

  // bursts: mode rises LEAD_US before the load, and falls with it
  real burst_at;
  integer bursts = 0;

  // en falls from unknown at 0, which resets the controller
  initial begin
    en = 0;
    #(T_EN);
    en = 1;
    iload = HOLD_LOAD;
    burst_at = FIRST_US * 1e3;
    while (burst_at + BURST_US * 1e3 <= RECORD_US * 1e3) begin
      #(burst_at - LEAD_US * 1e3 - $realtime);
      mode = 1;
      #(LEAD_US * 1e3);
      iload = BURST_LOAD;
      #(BURST_US * 1e3);
      iload = HOLD_LOAD;
      mode = 0;
      bursts = bursts + 1;
      burst_at = burst_at + PERIOD_US * 1e3;
    end
  end

  // lowest vout from the first burst on, mean supply current over the record
  real lowest = 1.0e9, charge = 0.0;

  initial begin
    #(T_EN);
    repeat ($rtoi(RECORD_US * 1e3)) begin
      #1;
      charge = charge + idd * 1e-9;
      if ($realtime >= (FIRST_US - LEAD_US) * 1e3 && vout < lowest) lowest = vout;
    end
    $display("corner %0s: %0d bursts of %.0f uA for %.0f us every %.0f us, %.0f uA between",
             CORNER, bursts, BURST_LOAD * 1e6, BURST_US, PERIOD_US, HOLD_LOAD * 1e6);
    $display("lowest_vout_v = %.4f", lowest);
    $display("power_uw = %.2f", 1e6 * VDD * charge / (RECORD_US * 1e-6));
    $finish;
  end

endmodule
