// Testbench checks
int passed = 0;
int failed = 0;

task automatic check(input bit ok, input string name, input string detail);
  if (ok) begin
    passed++;
    $display("PASS %s", name);
  end else begin
    failed++;
    $display("FAIL %s: %s", name, detail);
  end
endtask
