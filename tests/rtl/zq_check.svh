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

// Report a listed miss, a known failure that stays in with its reason
int missed = 0;

task automatic check_listed(input bit ok, input string name, input string detail, input string reason);
  if (ok) begin
    passed++;
    $display("PASS %s", name);
  end else begin
    missed++;
    $display("MISS %s: %s (listed: %s)", name, detail, reason);
  end
endtask
