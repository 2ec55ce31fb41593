// results, one line a case
int passed = 0;
int failed = 0;

task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
        passed++;
        $display("PASS %s", name);
    end else begin
        failed++;
        $display("FAIL %s: %s", name, detail);
    end
endtask
