module raise_ctrl (
  input  logic en,
  input  logic mode,
  input  logic clk_fast,
  input  logic clk_hold,
  output logic clk,
  output logic run,
  output logic full,
  output logic dis,
  output logic boot
);

  logic       run_meta;
  logic [7:0] count;
  logic       pick_fast;
  logic       fast_meta, fast_on;
  logic       hold_meta, hold_on;

  // enable synchronizer
  always_ff @(posedge clk_fast or negedge en)
    if (!en) {run, run_meta} <= 2'b00;
    else     {run, run_meta} <= {run_meta, 1'b1};

  // start-up counter
  // bit 7 is the done flag, so the count stops after 128 cycles of run
  always_ff @(posedge clk_fast or negedge en)
    if (!en) count <= '0;
    else if (run && !count[7]) count <= count + 8'd1;

  assign pick_fast = mode || !count[7];

  // clock hand-over
  // both domains stay clocked in every mode, so a request to return to
  // the fast clock is always seen
  always_ff @(negedge clk_fast or negedge en)
    if (!en) {fast_on, fast_meta} <= 2'b00;
    else     {fast_on, fast_meta} <= {fast_meta, pick_fast && !hold_on};

  always_ff @(negedge clk_hold or negedge en)
    if (!en) {hold_on, hold_meta} <= 2'b00;
    else     {hold_on, hold_meta} <= {hold_meta, !pick_fast && !fast_on};

  // outputs
  assign clk  = (clk_fast && fast_on) || (clk_hold && hold_on);
  assign full = !hold_on;
  assign dis  = !en;

  // vg2 is held at vdd for the first 32 counted cycles, so the kick level
  // shifters run before the pump can lift vg2
  assign boot = run && (count < 8'd32);

endmodule
