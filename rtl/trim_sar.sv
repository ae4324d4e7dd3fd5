// ============================================================================
// trim_sar.sv           Bias trim search and code register
// ============================================================================

`timescale 1ns/1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic [3:0] trim_in,
    input  logic       trim_load,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       range_err,
    output logic       half_sink
);

    localparam logic [3:0] RESET_CODE = 4'b0111;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] test_en_sync;
    logic [1:0] start_sync;
    logic [1:0] cmp_sync;
    logic       start_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en_sync <= 2'b00;
            cmp_sync     <= 2'b00;
            // Reset as if start were high, so a start held high through
            // reset is not taken as an edge.
            start_sync   <= 2'b11;
            start_last   <= 1'b1;
        end else begin
            test_en_sync <= {test_en_sync[0], test_en};
            start_sync   <= {start_sync[0], start};
            cmp_sync     <= {cmp_sync[0], cmp};
            start_last   <= start_sync[1];
        end
    end

    wire test_mode   = test_en_sync[1];
    wire start_edge  = start_sync[1] && !start_last;
    wire cmp_settled = cmp_sync[1];

    // ------------------------------------------------------------------------
    // Search and code register
    // ------------------------------------------------------------------------

    logic       searching;
    logic       end_check;
    logic [3:0] trial_bit;
    logic [1:0] settle_count;
    logic [3:0] saved_code;
    logic [3:0] decided;
    logic       end_code_kept;

    // A trial code is set on edge 0 and decided on edge 4. The decision reads
    // cmp as the first synchroniser flop took it on edge 2, so the analog
    // path has two clock periods to settle on each trial code.
    // Trial bit kept on cmp = 1 (replica below the reference), cleared on 0
    assign decided = cmp_settled ? code : (code & ~trial_bit);

    // An end code gets one more trial. At 0000 the half step still adds to
    // the reference and cmp = 1 keeps the code. At 1111 half_sink turns it
    // into a sink, and cmp = 0 keeps the code (replica no more than half a
    // step below the reference).
    assign end_code_kept = half_sink ? !cmp_settled : cmp_settled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= RESET_CODE;
            done         <= 1'b0;
            range_err    <= 1'b0;
            half_sink    <= 1'b0;
            searching    <= 1'b0;
            end_check    <= 1'b0;
            trial_bit    <= 4'b0000;
            settle_count <= 2'd0;
            saved_code   <= RESET_CODE;
        end else if (searching) begin
            // A start edge is ignored until the search and its end check stop
            if (!test_mode) begin
                code      <= saved_code;
                half_sink <= 1'b0;
                searching <= 1'b0;
                end_check <= 1'b0;
            end else if (settle_count != 2'd3) begin
                settle_count <= settle_count + 2'd1;
            end else if (end_check) begin
                // Written as selects, so an unknown cmp shows on the outputs
                code      <= end_code_kept ? code : saved_code;
                range_err <= !end_code_kept;
                done      <= 1'b1;
                half_sink <= 1'b0;
                searching <= 1'b0;
                end_check <= 1'b0;
            end else if (!trial_bit[0]) begin
                code         <= decided | (trial_bit >> 1);
                trial_bit    <= trial_bit >> 1;
                settle_count <= 2'd0;
            end else if (decided == 4'b0000 || decided == 4'b1111) begin
                code         <= decided;
                half_sink    <= decided[3];
                end_check    <= 1'b1;
                settle_count <= 2'd0;
            end else begin
                code      <= decided;
                done      <= 1'b1;
                searching <= 1'b0;
            end
        end else if (start_edge && test_mode) begin
            saved_code   <= code;
            code         <= 4'b1000;
            trial_bit    <= 4'b1000;
            settle_count <= 2'd0;
            done         <= 1'b0;
            range_err    <= 1'b0;
            searching    <= 1'b1;
        end else if (trim_load) begin
            // trim_load and trim_in are not synchronised, so an edge close to
            // their change can store a wrong code. The host must drive clk and
            // hold both for at least two rising edges, so the last edge stores
            // a settled value.
            code <= trim_in;
            done <= 1'b0;
        end
    end

endmodule
