`timescale 1ns / 1ps

// stands in for the model with vout held at 3.1 V whatever the controller does
module raise_model #(
  parameter CORNER = "tt"
) (
  input  logic clk,
  input  logic run,
  input  logic full,
  input  logic dis,
  input  real  iload,
  output real  vout,
  output real  idd
);

  initial begin
    vout = 3.1;
    idd = 0.0;
  end

endmodule
