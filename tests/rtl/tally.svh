  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 50) $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask
