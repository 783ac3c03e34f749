`timescale 1ns / 1ps

module tb_model;

  logic clk = 0, run = 0, full = 1, dis = 1;
  real  iload = 0.0, vout, idd;
  real  earlier, lowest;

  raise_model #(.CORNER("tt")) model (.*);

`include "tally.svh"

  task automatic clocks(input int edges, input real half);
    repeat (edges) #(half) clk = ~clk;
  endtask

  initial begin
    // pumps up in fast mode
    #100;
    dis = 0;
    run = 1;
    clocks(200, 25.0);
    check(vout > 5.0, $sformatf("vout %.3f V after 5 us of pumping", vout));

    // a stopped clock pumps nothing and draws no supply current
    #1;
    earlier = vout;
    #2000;
    check(vout == earlier, $sformatf("vout moved from %.4f to %.4f V with the clock stopped", earlier, vout));
    check(idd == 0.0, $sformatf("idd %.3g A with the clock stopped", idd));

    // and droops by the load's charge
    iload = 5e-6;
    earlier = vout;
    #1000;
    check(earlier - vout > 0.5 * 5e-6 * 1e-6 / model.CO_FAST && earlier - vout < 2.0 * 5e-6 * 1e-6 / model.CO_FAST,
          $sformatf("droop %.3f V at 5 uA over 1 us with the clock stopped", earlier - vout));

    // en low: run low, dis high, clock stopped, still discharges
    run = 0;
    dis = 1;
    lowest = vout;
    repeat (2000) begin
      #1;
      if (vout < lowest) lowest = vout;
    end
    check(vout < 0.2, $sformatf("vout %.3f V 2 us after dis rose", vout));
    check(lowest >= 0.0, $sformatf("vout went below 0 V (%.3f V)", lowest));

    // edges with run low pump nothing
    iload = 0.0;
    earlier = vout;
    clocks(100, 25.0);
    check(vout <= earlier, $sformatf("vout rose from %.4f to %.4f V with run low", earlier, vout));

    $display("tb_model: %0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
