// Self-check of the logic testbenches, counted in checks and failures
task automatic check(input bit ok, input string name);
  checks++;
  if (ok) $display("PASS %s", name);
  else begin
    failures++;
    $display("FAIL %s", name);
  end
endtask
