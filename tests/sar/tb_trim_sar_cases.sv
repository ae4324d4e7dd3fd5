// ============================================================================
// tb_trim_sar_cases.sv  Self-checking cases for trim_sar
// ============================================================================

`timescale 1ns/1ps

module tb_trim_sar_cases;

    `include "dac_units.svh"

    localparam real PERIOD_NS       = 100.0;
    localparam real CMP_DELAY_NS    = 150.0;
    localparam real SLOW_DELAY_NS   = 195.0;
    localparam real LATE_CHANGE_NS  = 10.0;
    localparam int  MAX_CLOCKS      = 18;
    localparam int  CHECK_CLOCKS    = 4;
    localparam int  WAIT_CLOCKS     = 40;
    localparam int  WATCHDOG_US     = 3000;

    // Mismatch draws, offsets in thousandths of a step at the replica's scale
    localparam int  SEED            = 20261222;
    localparam int  MISMATCH_CASES  = 32;
    localparam int  NEIGHBOUR_CASES = 12;
    localparam int  MISMATCH_LIMIT  = 450;
    localparam int  NEIGHBOUR_LOW   = 550;
    localparam int  NEIGHBOUR_HIGH  = 1450;

    // End codes just inside and just outside half a step of the reference
    localparam int  WINDOW_INSIDE   = 450;
    localparam int  WINDOW_OUTSIDE  = 550;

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
    wire        model_cmp;
    wire  [3:0] code;
    wire        done;
    wire        range_err;
    wire        half_sink;
    wire  [6:0] outputs = {code, done, range_err, half_sink};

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
        .range_err (range_err),
        .half_sink (half_sink)
    );

    // ------------------------------------------------------------------------
    // Replica against reference
    // ------------------------------------------------------------------------

    // The model's output is unknown while it settles, so a decision on an
    // unsettled sample shows as a wrong or unknown code.
    replica_model #(.SETTLE_UNKNOWN(1'b1)) replica (
        .code      (code),
        .test_en   (test_en),
        .half_sink (half_sink),
        .cmp       (model_cmp)
    );

    logic cmp_forced = 1'b0;
    logic cmp_level  = 1'b0;

    assign cmp = cmp_forced ? cmp_level : model_cmp;

    initial begin
        #(WATCHDOG_US * 1000.0);
        $fatal(1, "watchdog: the cases did not finish in %0d us", WATCHDOG_US);
    end

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    `include "case_book.svh"

    function automatic string bits(input logic [3:0] value);
        return $sformatf("%b", value);
    endfunction

    function automatic string levels();
        return $sformatf("code %b done %b range_err %b half_sink %b", code, done, range_err, half_sink);
    endfunction

    // ------------------------------------------------------------------------
    // half_sink watch
    // ------------------------------------------------------------------------

    // half_sink may rise only while 1111 is on trial. The clocks it was high
    // are counted from the last reset_dut.
    int half_sink_clocks = 0;

    always @(posedge clk) begin
        #1;
        if (half_sink === 1'b1) begin
            half_sink_clocks++;
            if (code !== 4'b1111)
                fault($sformatf("half_sink high with code %s", bits(code)));
        end else if (half_sink !== 1'b0 && rst_n === 1'b1) begin
            fault("half_sink unknown");
        end
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic set_model(input real process, input real offset, input real reference);
        replica.process   = process;
        replica.offset    = offset;
        replica.reference = reference;
    endtask

    task automatic reset_dut();
        clock_running = 1'b1;
        cmp_forced    = 1'b0;
        set_model(1.0, 0.0, REFERENCE);
        replica.settle_ns = CMP_DELAY_NS;
        half_sink_clocks  = 0;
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
        return REFERENCE / (FIXED_UNITS + target);
    endfunction

    // Code whose replica current lies nearest the reference, found by trying
    // every code, as a check on the expectation of each drawn case
    function automatic int nearest_code(input real process, input real offset, input real reference);
        real error;
        real best_error;
        int  best;
        best       = 0;
        best_error = 1.0e9;
        for (int trial = 0; trial <= 15; trial++) begin
            error = (FIXED_UNITS + trial) * process + offset - reference;
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best       = trial;
            end
        end
        return best;
    endfunction

    // One search from reset with the model as set, checked against its
    // expected end: the code itself, or the held code with range_err
    task automatic check_search(input logic [3:0] expected, input bit out_of_range);
        int clocks;
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if ($isunknown(outputs))
            fault($sformatf("unknown output: %s", levels()));
        else if (code !== expected)
            fault($sformatf("code %s, expected %s", bits(code), bits(expected)));
        else if (range_err !== out_of_range)
            fault($sformatf("range_err %b, expected %b", range_err, out_of_range));
        else if (half_sink !== 1'b0)
            fault("half_sink still high after done");
    endtask

    task automatic search_for(input int target);
        begin_case();
        reset_dut();
        replica.process = scale_for(target);
        check_search(target[3:0], 1'b0);
        end_case($sformatf("search_code_%0d", target));
    endtask

    // An end code is kept only if the replica lies within half a step of the
    // reference, here offset by the given thousandths of a step. Otherwise
    // the held code comes back with range_err. half_sink must be high for
    // exactly the one trial of an end check at 1111.
    task automatic search_end_code(input string name, input int target, input int offset_milli,
                                   input bit in_window);
        logic [3:0] held;
        real        process;
        int         clocks;
        begin_case();
        reset_dut();
        held = target == 0 ? 4'b1001 : 4'b0110;
        load_code(held);
        process = scale_for(target);
        set_model(process, process * offset_milli / 1000.0, REFERENCE);
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0)
            fault("done never rose");
        else if (clocks > MAX_CLOCKS + CHECK_CLOCKS)
            fault($sformatf("%0d clocks, at most %0d allowed", clocks, MAX_CLOCKS + CHECK_CLOCKS));
        else if ($isunknown(outputs))
            fault($sformatf("unknown output: %s", levels()));
        else if (code !== (in_window ? target[3:0] : held))
            fault($sformatf("code %s, expected %s", bits(code), bits(in_window ? target[3:0] : held)));
        else if (range_err !== !in_window)
            fault($sformatf("range_err %b, expected %b", range_err, !in_window));
        else if (half_sink !== 1'b0)
            fault("half_sink still high after done");
        else if (half_sink_clocks != (target == 15 ? CHECK_CLOCKS : 0))
            fault($sformatf("half_sink high for %0d clocks, expected %0d",
                            half_sink_clocks, target == 15 ? CHECK_CLOCKS : 0));
        end_case(name);
    endtask

    // Drawn case: target code, offset in steps at the replica's scale
    task automatic search_drawn(input string name, input int target, input int offset_milli,
                                input int expected);
        real process;
        real offset;
        begin_case();
        reset_dut();
        process = scale_for(target);
        offset  = process * offset_milli / 1000.0;
        set_model(process, offset, REFERENCE);
        if (nearest_code(process, offset, REFERENCE) != expected)
            fault($sformatf("bench draw: nearest code %0d, expected %0d",
                            nearest_code(process, offset, REFERENCE), expected));
        else
            check_search(expected[3:0], 1'b0);
        if (problem != "")
            problem = $sformatf("%s (target %0d, process %.4f, offset %0d milli-steps)",
                                problem, target, process, offset_milli);
        end_case(name);
    endtask

    // test_en falls the given number of clocks after start rises
    task automatic abort_after(input int clocks_in);
        begin_case();
        reset_dut();
        load_code(4'b0011);
        replica.process = scale_for(12);
        enter_test_mode();
        @(negedge clk);
        start = 1'b1;
        repeat (clocks_in) @(negedge clk);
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
        end_case($sformatf("abort_after_%0d", clocks_in));
    endtask

    // cmp is driven to the wrong level from 10 ns after edge 2 of a trial,
    // the edge whose sample decides, to 10 ns after edge 4, the deciding
    // edge. Edge 0 of the first trial is found from the first change of code.
    task automatic flip_after_sample(input int trials);
        @(code);
        repeat (trials) begin
            repeat (2) @(posedge clk);
            #(LATE_CHANGE_NS);
            cmp_level  = !model_cmp;
            cmp_forced = 1'b1;
            repeat (2) @(posedge clk);
            #(LATE_CHANGE_NS);
            cmp_forced = 1'b0;
        end
    endtask

    // start falls 6 clocks after it rose and rises again after rise_after
    // clocks, inside the search. That edge is ignored, so the search must
    // end as an undisturbed one and no second search may follow.
    task automatic start_again(input string name, input int target, input int rise_after);
        int undisturbed;
        int clocks;
        begin_case();
        reset_dut();
        replica.process = scale_for(target);
        enter_test_mode();
        run_search(undisturbed);

        reset_dut();
        replica.process = scale_for(target);
        enter_test_mode();
        fork
            run_search(clocks);
            begin
                @(negedge clk);
                repeat (6) @(negedge clk);
                start = 1'b0;
                repeat (rise_after - 6) @(negedge clk);
                start = 1'b1;
            end
        join
        if (undisturbed == 0 || clocks == 0)
            fault("done never rose");
        else if (clocks != undisturbed)
            fault($sformatf("done after %0d clocks, %0d without the second edge", clocks, undisturbed));
        else if (code !== target[3:0] || range_err !== 1'b0)
            fault($sformatf("%s, expected code %s", levels(), bits(target[3:0])));
        repeat (WAIT_CLOCKS) begin
            @(negedge clk);
            if (problem == "" && (code !== target[3:0] || done !== 1'b1))
                fault($sformatf("%s after done, a second search ran", levels()));
        end
        end_case(name);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int            clocks;
        int            target;
        int            draw;
        int            seed;
        logic [3:0]    held_code;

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
        if ($isunknown(outputs))
            fault($sformatf("unknown output in reset: %s", levels()));
        else if (outputs !== 7'b0111_0_0_0)
            fault($sformatf("%s in reset", levels()));
        test_en    = 1'b0;
        start      = 1'b0;
        trim_in    = 4'b0000;
        trim_load  = 1'b0;
        cmp_level  = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        if ($isunknown(outputs))
            fault($sformatf("unknown output after reset: %s", levels()));
        else if (outputs !== 7'b0111_0_0_0)
            fault($sformatf("%s after reset", levels()));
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

        begin_case();
        reset_dut();
        for (target = 0; target <= 15; target++) begin
            load_code(target[3:0]);
            if (code !== target[3:0])
                fault($sformatf("code %s after loading %s", bits(code), bits(target[3:0])));
        end
        end_case("host_restore_every_code");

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

        // A load held while clk is stopped takes effect once clk runs
        begin_case();
        reset_dut();
        @(negedge clk);
        clock_running = 1'b0;
        #(PERIOD_NS);
        trim_in   = 4'b1001;
        trim_load = 1'b1;
        #(5 * PERIOD_NS);
        if (code !== 4'b0111)
            fault($sformatf("code %s before clk ran, expected 0111", bits(code)));
        clock_running = 1'b1;
        repeat (3) @(negedge clk);
        trim_load = 1'b0;
        repeat (3) @(negedge clk);
        if (code !== 4'b1001)
            fault($sformatf("code %s after clk ran, expected 1001", bits(code)));
        end_case("clk_restart_loads");

        // Every target code reachable by the search
        for (target = 1; target <= 14; target++)
            search_for(target);

        // The end codes as targets, then just inside and outside the window
        search_end_code("search_code_0", 0, 0, 1'b1);
        search_end_code("search_code_15", 15, 0, 1'b1);
        search_end_code("end_code_0_inside_high", 0, WINDOW_INSIDE, 1'b1);
        search_end_code("end_code_0_inside_low", 0, -WINDOW_INSIDE, 1'b1);
        search_end_code("end_code_0_outside_high", 0, WINDOW_OUTSIDE, 1'b0);
        search_end_code("end_code_15_inside_low", 15, -WINDOW_INSIDE, 1'b1);
        search_end_code("end_code_15_inside_high", 15, WINDOW_INSIDE, 1'b1);
        search_end_code("end_code_15_outside_low", 15, -WINDOW_OUTSIDE, 1'b0);

        // Targets beyond the end codes, with the reset code held
        begin_case();
        reset_dut();
        replica.process = REFERENCE / (FIXED_UNITS - 3.0);
        check_search(4'b0111, 1'b1);
        end_case("beyond_code_0");

        begin_case();
        reset_dut();
        replica.process = REFERENCE / (FIXED_UNITS + 19.0);
        check_search(4'b0111, 1'b1);
        end_case("beyond_code_15");

        // Reference on either side of the boundary between codes 7 and 8
        begin_case();
        reset_dut();
        replica.reference = FIXED_UNITS + 7.51;
        enter_test_mode();
        run_search(clocks);
        if (code !== 4'b1000)
            fault($sformatf("reference above the boundary gave %s, expected 1000", bits(code)));
        end_case("boundary_above");

        begin_case();
        reset_dut();
        replica.reference = FIXED_UNITS + 7.49;
        enter_test_mode();
        run_search(clocks);
        if (code !== 4'b0111)
            fault($sformatf("reference below the boundary gave %s, expected 0111", bits(code)));
        end_case("boundary_below");

        // Mismatch offsets within half a step of the target
        seed = SEED;
        for (int index = 0; index < MISMATCH_CASES; index++) begin
            target = $dist_uniform(seed, 1, 14);
            draw   = $dist_uniform(seed, -MISMATCH_LIMIT, MISMATCH_LIMIT);
            search_drawn($sformatf("mismatch_%02d", index), target, draw, target);
        end

        // Offsets that move the nearest code one step from the target
        for (int index = 0; index < NEIGHBOUR_CASES; index++) begin
            target = $dist_uniform(seed, 2, 13);
            draw   = $dist_uniform(seed, NEIGHBOUR_LOW, NEIGHBOUR_HIGH);
            if (index % 2 == 1)
                draw = -draw;
            search_drawn($sformatf("neighbour_%02d", index), target, draw, draw > 0 ? target - 1 : target + 1);
        end

        // A comparator that settles just inside the two clocks it is given
        begin_case();
        reset_dut();
        replica.settle_ns = SLOW_DELAY_NS;
        replica.process   = scale_for(10);
        check_search(4'd10, 1'b0);
        if (problem == "") begin
            reset_dut();
            replica.settle_ns = SLOW_DELAY_NS;
            replica.process   = scale_for(5);
            check_search(4'd5, 1'b0);
        end
        end_case("slow_comparator");

        // cmp turns wrong after the sampling edge of each trial, the end check
        // included, and the decisions must still follow the samples
        begin_case();
        reset_dut();
        replica.process = scale_for(10);
        fork
            check_search(4'd10, 1'b0);
            flip_after_sample(4);
        join
        if (problem == "") begin
            reset_dut();
            replica.process = scale_for(15);
            fork
                check_search(4'd15, 1'b0);
                flip_after_sample(5);
            join
        end
        end_case("cmp_late_change");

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

        // Reference off, so cmp stays low and the end check at 0000 fails
        begin_case();
        reset_dut();
        load_code(4'b1100);
        replica.reference = 0.0;
        check_search(4'b1100, 1'b1);
        end_case("reference_off");

        // A search after one that ended out of range clears range_err
        begin_case();
        reset_dut();
        replica.process = REFERENCE / (FIXED_UNITS + 19.0);
        check_search(4'b0111, 1'b1);
        replica.process = scale_for(6);
        if (problem == "")
            check_search(4'd6, 1'b0);
        end_case("range_err_cleared");

        // test_en falls in the middle of a search
        begin_case();
        reset_dut();
        load_code(4'b0011);
        replica.process = scale_for(12);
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

        // The same fall at each bit of the search. The synchroniser delays it
        // by two edges, so the fall after 16 clocks reaches the search on the
        // edge that decides the last bit.
        abort_after(3);
        abort_after(7);
        abort_after(11);
        abort_after(16);

        // A fall after 17 clocks reaches the end check at 1111 on its edge 1
        begin_case();
        reset_dut();
        load_code(4'b0110);
        replica.process = scale_for(15);
        enter_test_mode();
        @(negedge clk);
        start = 1'b1;
        repeat (17) @(negedge clk);
        test_en = 1'b0;
        repeat (WAIT_CLOCKS) @(negedge clk);
        start = 1'b0;
        if (half_sink_clocks == 0)
            fault("no end check had begun");
        else if (code !== 4'b0110)
            fault($sformatf("code %s, expected the saved 0110", bits(code)));
        else if (done !== 1'b0 || range_err !== 1'b0 || half_sink !== 1'b0)
            fault($sformatf("%s after the abort", levels()));
        end_case("abort_during_end_check");

        // A search after an abort
        begin_case();
        reset_dut();
        load_code(4'b0011);
        replica.process = scale_for(12);
        enter_test_mode();
        @(negedge clk);
        start = 1'b1;
        repeat (6) @(negedge clk);
        test_en = 1'b0;
        repeat (4) @(negedge clk);
        start = 1'b0;
        if (code !== 4'b0011)
            fault($sformatf("code %s after the abort, expected 0011", bits(code)));
        replica.process = scale_for(2);
        if (problem == "")
            check_search(4'd2, 1'b0);
        end_case("search_after_abort");

        // test_en falling after done keeps the found code
        begin_case();
        reset_dut();
        replica.process = scale_for(13);
        check_search(4'd13, 1'b0);
        @(negedge clk);
        test_en = 1'b0;
        repeat (10) @(negedge clk);
        if (code !== 4'd13)
            fault($sformatf("code %s after test_en fell, expected 1101", bits(code)));
        end_case("test_en_fall_after_done");

        // start without test_en
        begin_case();
        reset_dut();
        replica.process = scale_for(3);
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
        replica.process = scale_for(5);
        enter_test_mode();
        run_search(clocks);
        if (clocks == 0 || code !== 4'd5)
            fault($sformatf("first search gave %s", bits(code)));
        replica.process = scale_for(11);
        run_search(clocks);
        if (clocks == 0)
            fault("done did not rise again");
        else if (code !== 4'd11)
            fault($sformatf("second search gave %s, expected 1011", bits(code)));
        end_case("second_search");

        // A second start edge reaches the search at its edge 9, then the end
        // check at 1111 at its edge 18
        start_again("start_edge_in_search", 10, 9);
        start_again("start_edge_in_end_check", 15, 18);

        // Host load after a search replaces the found code
        begin_case();
        reset_dut();
        replica.process = scale_for(4);
        check_search(4'd4, 1'b0);
        @(negedge clk);
        test_en = 1'b0;
        repeat (3) @(negedge clk);
        load_code(4'b1011);
        if (code !== 4'b1011)
            fault($sformatf("code %s after the load, expected 1011", bits(code)));
        end_case("load_after_search");

        // The same load lowers done, since the code is no longer the found one
        begin_case();
        reset_dut();
        replica.process = scale_for(6);
        check_search(4'd6, 1'b0);
        @(negedge clk);
        test_en = 1'b0;
        repeat (3) @(negedge clk);
        if (done !== 1'b1)
            fault("done low before the load");
        load_code(4'b0011);
        if (problem == "" && done !== 1'b0)
            fault("done still high after the load");
        else if (code !== 4'b0011)
            fault($sformatf("code %s after the load, expected 0011", bits(code)));
        end_case("load_clears_done");

        // Duration, counted from the first edge that samples start high
        begin_case();
        reset_dut();
        replica.process = scale_for(9);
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

        // The next rising edge of start after that does search
        begin_case();
        reset_dut();
        replica.process = scale_for(11);
        @(negedge clk);
        rst_n   = 1'b0;
        start   = 1'b1;
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);
        if (code !== 4'b0111)
            fault($sformatf("code moved to %s before the new edge", bits(code)));
        else
            check_search(4'd11, 1'b0);
        end_case("start_edge_after_held");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
