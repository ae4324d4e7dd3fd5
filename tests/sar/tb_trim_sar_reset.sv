// ============================================================================
// tb_trim_sar_reset.sv  Unknown outputs of trim_sar after reset
// ============================================================================

`timescale 1ns/1ps

module tb_trim_sar_reset;

    `include "dac_units.svh"

    localparam real PERIOD_NS     = 100.0;
    localparam int  WINDOW_CLOCKS = 200;
    localparam int  SEARCH_CLOCKS = 24;
    localparam int  SEED          = 20261223;
    localparam int  WATCHDOG_US   = 500;

    // ------------------------------------------------------------------------
    // Clock, stimulus and device
    // ------------------------------------------------------------------------

    // Every input starts unknown, the clock too, as at power-up
    logic       clk           = 1'bx;
    logic       clock_running = 1'b0;
    logic       rst_n         = 1'bx;
    logic       test_en       = 1'bx;
    logic       start         = 1'bx;
    logic [3:0] trim_in       = 4'bxxxx;
    logic       trim_load     = 1'bx;
    logic       cmp_scrambled = 1'b1;
    logic       cmp_noise     = 1'bx;
    wire        cmp;
    wire        model_cmp;
    wire  [3:0] code;
    wire        done;
    wire        range_err;
    wire        half_sink;
    wire  [6:0] outputs = {code, done, range_err, half_sink};

    always begin
        #(PERIOD_NS / 2);
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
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

    replica_model #(.SETTLE_UNKNOWN(1'b0)) replica (
        .code      (code),
        .test_en   (test_en),
        .half_sink (half_sink),
        .cmp       (model_cmp)
    );

    assign cmp = cmp_scrambled ? cmp_noise : model_cmp;

    initial begin
        #(WATCHDOG_US * 1000.0);
        $fatal(1, "watchdog: the reset test did not finish in %0d us", WATCHDOG_US);
    end

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------

    // The window opens as rst_n rises, so its first sample follows the first
    // rising edge after the release. Each sample is taken 1 ns after the edge.
    logic       window = 1'b0;
    int         window_clocks;
    int         window_unknown;
    int         first_unknown_clock;
    logic [6:0] first_unknown_value;
    logic [6:0] first_sample;

    always @(posedge clk) begin
        if (window) begin
            #1;
            if (window_clocks == 0)
                first_sample = outputs;
            if ($isunknown(outputs) && window_unknown == 0) begin
                first_unknown_clock = window_clocks + 1;
                first_unknown_value = outputs;
            end
            window_unknown += $countbits(outputs, 1'bx, 1'bz);
            window_clocks++;
        end
    end

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    int    unknown = 0;

    `include "case_book.svh"

    function automatic string levels(input logic [6:0] value);
        return $sformatf("code %b done %b range_err %b half_sink %b",
                         value[6:3], value[2], value[1], value[0]);
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = SEED;

    function automatic logic random_level(input bit unknowns);
        int draw;
        draw = $dist_uniform(seed, 0, unknowns ? 2 : 1);
        return draw == 2 ? 1'bx : draw[0];
    endfunction

    // Each input takes a random level at random times, four times a clock
    // period on average, unrelated to the clock
    task automatic scramble(input int periods, input bit unknowns);
        repeat (4 * periods) begin
            #($dist_uniform(seed, 1, 49));
            test_en   = random_level(unknowns);
            start     = random_level(unknowns);
            trim_in   = {random_level(unknowns), random_level(unknowns),
                         random_level(unknowns), random_level(unknowns)};
            trim_load = random_level(unknowns);
            cmp_noise = random_level(unknowns);
        end
    endtask

    task automatic scramble_inputs(input bit unknowns);
        cmp_scrambled = 1'b1;
        test_en       = unknowns ? 1'bx : 1'b0;
        start         = unknowns ? 1'bx : 1'b0;
        trim_in       = unknowns ? 4'bxxxx : 4'b0000;
        trim_load     = unknowns ? 1'bx : 1'b0;
        cmp_noise     = unknowns ? 1'bx : 1'b0;
    endtask

    task automatic idle_inputs();
        test_en       = 1'b0;
        start         = 1'b0;
        trim_in       = 4'b0000;
        trim_load     = 1'b0;
        cmp_scrambled = 1'b0;
    endtask

    task automatic check_in_reset();
        if (outputs !== 7'b0111_0_0_0)
            fault($sformatf("%s while rst_n is low", levels(outputs)));
    endtask

    task automatic open_window();
        window_clocks  = 0;
        window_unknown = 0;
        rst_n          = 1'b1;
        window         = 1'b1;
    endtask

    // Host load, a search, start out of test mode, a search that ends out of
    // range and an aborted one, all inside the window
    task automatic exercise();
        @(negedge clk);
        idle_inputs();
        repeat (4) @(negedge clk);

        trim_in   = 4'b1010;
        trim_load = 1'b1;
        repeat (2) @(negedge clk);
        trim_load = 1'b0;
        repeat (4) @(negedge clk);

        replica.process = REFERENCE / (FIXED_UNITS + 4);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (SEARCH_CLOCKS) @(negedge clk);
        start = 1'b0;
        if (done !== 1'b1)
            fault($sformatf("the search did not end: %s", levels(outputs)));
        repeat (3) @(negedge clk);

        test_en = 1'b0;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;

        replica.process = REFERENCE / (FIXED_UNITS + 19);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (SEARCH_CLOCKS) @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);

        replica.process = REFERENCE / (FIXED_UNITS + 9);
        start = 1'b1;
        repeat (8) @(negedge clk);
        test_en = 1'b0;
        repeat (6) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic close_window(input string name, input bit check_first);
        wait (window_clocks >= WINDOW_CLOCKS);
        window = 1'b0;
        if (check_first && first_sample !== 7'b0111_0_0_0)
            fault($sformatf("%s at the first edge after reset", levels(first_sample)));
        if (window_unknown != 0)
            fault($sformatf("%0d unknown output bits in %0d clocks, the first at clock %0d (%s)",
                            window_unknown, WINDOW_CLOCKS, first_unknown_clock,
                            levels(first_unknown_value)));
        unknown += window_unknown;
        end_case(name);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin

        // Power-up: reset taken while the clock is still unknown
        begin_case();
        #(3 * PERIOD_NS);
        rst_n = 1'b0;
        #(PERIOD_NS);
        clock_running = 1'b1;
        scramble(10, 1'b1);
        scramble(5, 1'b0);
        check_in_reset();
        @(negedge clk);
        idle_inputs();
        @(posedge clk);
        #17;
        open_window();
        exercise();
        close_window("reset_power_up", 1'b1);

        // Reset in the middle of a search, released 10 ps before an edge
        begin_case();
        @(negedge clk);
        idle_inputs();
        replica.process = REFERENCE / (FIXED_UNITS + 12);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (9) @(negedge clk);
        @(posedge clk);
        #30;
        rst_n = 1'b0;
        scramble_inputs(1'b1);
        scramble(6, 1'b1);
        scramble(3, 1'b0);
        check_in_reset();
        @(negedge clk);
        idle_inputs();
        @(posedge clk);
        #(PERIOD_NS - 0.01);
        open_window();
        exercise();
        close_window("reset_during_search", 1'b1);

        // Clock unknown through reset and started only after the release
        begin_case();
        @(negedge clk);
        clock_running = 1'b0;
        #1;
        rst_n = 1'b0;
        clk   = 1'bx;
        scramble_inputs(1'b1);
        scramble(8, 1'b1);
        scramble(4, 1'b0);
        check_in_reset();
        clk = 1'b0;
        idle_inputs();
        #(PERIOD_NS);
        open_window();
        #(3 * PERIOD_NS);
        clock_running = 1'b1;
        exercise();
        close_window("clock_after_release", 1'b1);

        // Legal inputs still toggling as rst_n rises and for a while after
        begin_case();
        @(negedge clk);
        #23;
        rst_n = 1'b0;
        scramble_inputs(1'b1);
        scramble(6, 1'b1);
        check_in_reset();
        fork
            scramble(12, 1'b0);
            begin
                #(3.37 * PERIOD_NS);
                open_window();
            end
        join
        exercise();
        close_window("toggling_through_release", 1'b0);

        // start and test_en held high through the release
        begin_case();
        @(negedge clk);
        #41;
        rst_n = 1'b0;
        scramble_inputs(1'b1);
        scramble(6, 1'b1);
        check_in_reset();
        @(negedge clk);
        idle_inputs();
        test_en = 1'b1;
        start   = 1'b1;
        @(posedge clk);
        #61;
        open_window();
        repeat (10) @(negedge clk);
        start = 1'b0;
        exercise();
        close_window("start_held_through_release", 1'b1);

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
