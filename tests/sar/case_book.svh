// ============================================================================
// case_book.svh         Pass and fail bookkeeping of the SAR benches
// ============================================================================

    int    passed = 0;
    int    failed = 0;
    string problem;

    task automatic fault(input string why);
        if (problem == "")
            problem = why;
    endtask

    task automatic begin_case();
        problem = "";
    endtask

    task automatic end_case(input string name);
        if (problem == "") begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, problem);
        end
    endtask
