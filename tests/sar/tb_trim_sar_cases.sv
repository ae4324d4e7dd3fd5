// ============================================================================
// tb_trim_sar_cases.sv  Self-checking cases for trim_sar
// ============================================================================

`timescale 1ns/1ps

module tb_trim_sar_cases;

    localparam real PERIOD_NS    = 100.0;
    localparam real DAC_OFFSET   = 26.0;
    localparam real CMP_DELAY_NS = 150.0;
    localparam int  MAX_CLOCKS   = 18;
    localparam int  WAIT_CLOCKS  = 40;

    // ------------------------------------------------------------------------
    // Clock, stimulus and device
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n;
    logic       test_en;
    logic       start;
    logic [3:0] trim_in;
    logic       trim_load;
    wire        cmp;
    wire  [3:0] code;
    wire        done;
    wire        range_err;
    wire  [5:0] outputs = {code, done, range_err};

    always begin
        #(PERIOD_NS / 2);
        clk = clock_running ? !clk : 1'b0;
    end

    trim_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .start     (start),
        .trim_in   (trim_in),
        .trim_load (trim_load),
        .cmp       (cmp),
        .code      (code),
        .done      (done),
        .range_err (range_err)
    );

    // ------------------------------------------------------------------------
    // Replica against reference
    // ------------------------------------------------------------------------

    // Currents are in DAC units. The replica carries (26 + code) units times
    // its process factor, and the search adds half a unit to the reference.
    // The delay stands for the settling of the analog path, so a search that
    // samples cmp too early after a trial code change reads the old trial.
    real  replica_scale = 1.0;
    real  reference     = 35.0;
    logic cmp_forced    = 1'b0;
    logic cmp_level     = 1'b0;

    wire replica_below = (DAC_OFFSET + code) * replica_scale < reference + 0.5;
    assign #(CMP_DELAY_NS) cmp = cmp_forced ? cmp_level : replica_below;

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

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

    function automatic string bits(input logic [3:0] value);
        return $sformatf("%b", value);
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic reset_dut();
        clock_running = 1'b1;
        cmp_forced    = 1'b0;
        replica_scale = 1.0;
        reference     = 35.0;
        rst_n         = 1'b0;
        test_en       = 1'b0;
        start         = 1'b0;
        trim_in       = 4'b0000;
        trim_load     = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    task automatic load_code(input logic [3:0] value);
        @(negedge clk);
        trim_in   = value;
        trim_load = 1'b1;
        repeat (2) @(negedge clk);
        trim_load = 1'b0;
        @(negedge clk);
    endtask

    task automatic enter_test_mode();
        @(negedge clk);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    // Raises start and returns the rising edges from the first one that
    // samples start high to the one that raises done (0 when done never rose).
    task automatic run_search(output int clocks);
        logic done_before;
        int   edges;
        @(negedge clk);
        start       = 1'b1;
        done_before = done;
        clocks      = 0;
        for (edges = 1; edges <= WAIT_CLOCKS; edges++) begin
            @(posedge clk);
            #1;
            if (done && !done_before) begin
                clocks = edges - 1;
                break;
            end
            done_before = done;
        end
        @(negedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    // Process factor that puts the nearest code exactly on the target
    function automatic real scale_for(input int target);
        return 35.0 / (DAC_OFFSET + target);
    endfunction

    task automatic search_for(input int target);
        int clocks;
        begin_case();
        reset_dut();
        replica_scale = scale_for(target);
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if (code !== target[3:0])
            fault($sformatf("code %s, expected %s", bits(code), bits(target[3:0])));
        else if (range_err !== 1'b0)
            fault("range_err raised");
        end_case($sformatf("search_code_%0d", target));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int            clocks;
        int            unknown_outputs;
        int            target;
        logic [3:0]    held_code;

        unknown_outputs = 0;

        // Reset value, with every input unknown while reset is held
        begin_case();
        clock_running = 1'b1;
        rst_n     = 1'b0;
        test_en   = 1'bx;
        start     = 1'bx;
        trim_in   = 4'bxxxx;
        trim_load = 1'bx;
        cmp_forced = 1'b1;
        cmp_level  = 1'bx;
        repeat (3) @(negedge clk);
        unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
        if ($isunknown(outputs))
            fault($sformatf("unknown output in reset: code %b done %b range_err %b", code, done, range_err));
        else if (code !== 4'b0111 || done !== 1'b0 || range_err !== 1'b0)
            fault($sformatf("code %s done %b range_err %b in reset", bits(code), done, range_err));
        test_en    = 1'b0;
        start      = 1'b0;
        trim_in    = 4'b0000;
        trim_load  = 1'b0;
        cmp_level  = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
        $display("unknown_outputs = %0d", unknown_outputs);
        if ($isunknown(outputs))
            fault($sformatf("unknown output after reset: code %b done %b range_err %b", code, done, range_err));
        else if (code !== 4'b0111 || done !== 1'b0 || range_err !== 1'b0)
            fault($sformatf("code %s done %b range_err %b after reset", bits(code), done, range_err));
        end_case("reset_value");

        // Host restore: reset, then trim_in held with trim_load over two edges
        begin_case();
        reset_dut();
        load_code(4'b1110);
        repeat (5) @(negedge clk);
        if (code !== 4'b1110)
            fault($sformatf("code %s, expected 1110", bits(code)));
        else if (done !== 1'b0 || range_err !== 1'b0)
            fault("done or range_err raised by a load");
        end_case("host_restore");

        // The same load with clk held low leaves the reset code
        begin_case();
        reset_dut();
        @(negedge clk);
        clock_running = 1'b0;
        #(PERIOD_NS);
        rst_n = 1'b0;
        #(PERIOD_NS);
        rst_n = 1'b1;
        #(PERIOD_NS);
        trim_in   = 4'b1110;
        trim_load = 1'b1;
        #(5 * PERIOD_NS);
        trim_load = 1'b0;
        #(5 * PERIOD_NS);
        if (code !== 4'b0111)
            fault($sformatf("code %s with clk low, expected 0111", bits(code)));
        clock_running = 1'b1;
        end_case("clk_low_keeps_reset_code");

        // Every target code reachable by the search
        for (target = 1; target <= 14; target++)
            search_for(target);

        // Reference on either side of the boundary between codes 7 and 8
        begin_case();
        reset_dut();
        reference = 33.51;
        enter_test_mode();
        run_search(clocks);
        if (code !== 4'b1000)
            fault($sformatf("reference above the boundary gave %s, expected 1000", bits(code)));
        end_case("boundary_above");

        begin_case();
        reset_dut();
        reference = 33.49;
        enter_test_mode();
        run_search(clocks);
        if (code !== 4'b0111)
            fault($sformatf("reference below the boundary gave %s, expected 0111", bits(code)));
        end_case("boundary_below");

        // Comparator stuck low, then stuck high: code restored, range_err
        begin_case();
        reset_dut();
        load_code(4'b0101);
        cmp_forced = 1'b1;
        cmp_level  = 1'b0;
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if (code !== 4'b0101)
            fault($sformatf("code %s, expected the saved 0101", bits(code)));
        else if (range_err !== 1'b1)
            fault("range_err low");
        end_case("cmp_stuck_low");

        begin_case();
        reset_dut();
        load_code(4'b1010);
        cmp_forced = 1'b1;
        cmp_level  = 1'b1;
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if (code !== 4'b1010)
            fault($sformatf("code %s, expected the saved 1010", bits(code)));
        else if (range_err !== 1'b1)
            fault("range_err low");
        end_case("cmp_stuck_high");

        // test_en falls in the middle of a search
        begin_case();
        reset_dut();
        load_code(4'b0011);
        replica_scale = scale_for(12);
        enter_test_mode();
        @(negedge clk);
        start = 1'b1;
        repeat (9) @(negedge clk);
        if (code === 4'b0011)
            fault("no search had begun");
        test_en = 1'b0;
        repeat (WAIT_CLOCKS) @(negedge clk);
        start = 1'b0;
        if (code !== 4'b0011)
            fault($sformatf("code %s, expected the saved 0011", bits(code)));
        else if (done !== 1'b0)
            fault("done rose");
        else if (range_err !== 1'b0)
            fault("range_err rose");
        end_case("test_en_abort");

        // start without test_en
        begin_case();
        reset_dut();
        replica_scale = scale_for(3);
        held_code = code;
        @(negedge clk);
        start = 1'b1;
        repeat (WAIT_CLOCKS) begin
            @(negedge clk);
            if (code !== held_code)
                fault($sformatf("code moved to %s", bits(code)));
        end
        start = 1'b0;
        if (done !== 1'b0)
            fault("done rose");
        end_case("start_without_test_en");

        // A second search after done
        begin_case();
        reset_dut();
        replica_scale = scale_for(5);
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0 || code !== 4'd5)
            fault($sformatf("first search gave %s", bits(code)));
        replica_scale = scale_for(11);
        run_search(clocks);
        if (clocks == 0)
            fault("done did not rise again");
        else if (code !== 4'd11)
            fault($sformatf("second search gave %s, expected 1011", bits(code)));
        end_case("second_search");

        // Duration, counted from the first edge that samples start high
        begin_case();
        reset_dut();
        replica_scale = scale_for(9);
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if (clocks > MAX_CLOCKS)
            fault($sformatf("%0d clocks, at most %0d allowed", clocks, MAX_CLOCKS));
        $display("search_clocks = %0d", clocks);
        end_case("search_duration");

        // A start held high through reset is not an edge
        begin_case();
        rst_n     = 1'b0;
        start     = 1'b1;
        test_en   = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (WAIT_CLOCKS) begin
            @(negedge clk);
            if (code !== 4'b0111)
                fault($sformatf("code moved to %s", bits(code)));
        end
        start   = 1'b0;
        test_en = 1'b0;
        end_case("start_held_through_reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
