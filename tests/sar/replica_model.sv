// ============================================================================
// replica_model.sv      Replica current and comparator for the SAR benches
// ============================================================================

`timescale 1ns/1ps

module replica_model #(
    parameter bit SETTLE_UNKNOWN = 1'b1
) (
    input  logic [3:0] code,
    input  logic       test_en,
    input  logic       half_sink,
    output logic       cmp
);

    `include "dac_units.svh"

    // ------------------------------------------------------------------------
    // Currents in DAC units
    // ------------------------------------------------------------------------

    // The replica carries (FIXED_UNITS + code) units times the process
    // factor, plus the replica-to-cell mismatch offset. The half-step source
    // comes from the DAC unit, so it follows the process factor. Test mode
    // turns it on, adding to the reference, and half_sink reverses it. The
    // benches set these from outside through the hierarchy.
    real process   = 1.0;
    real offset    = 0.0;
    real reference = REFERENCE;
    real settle_ns = 150.0;

    wire below = $isunknown({code, test_en, half_sink}) ? 1'bx
               : (FIXED_UNITS + code) * process + offset
                 < reference + (test_en ? (half_sink ? -0.5 : 0.5) * process : 0.0);

    // ------------------------------------------------------------------------
    // Comparator settling
    // ------------------------------------------------------------------------

    // The output takes the new comparison settle_ns after its latest change.
    // With SETTLE_UNKNOWN it is unknown meanwhile, so a decision made on an
    // unsettled sample turns the code unknown instead of passing by luck.
    // The first settling ends 1 ns after time 0, because the change of below
    // at time 0 can come before the process that watches it starts.
    real settle_at = 1.0;
    bit  pending   = 1'b1;

    initial cmp = 1'bx;

    always @(below) begin
        if (SETTLE_UNKNOWN)
            cmp = 1'bx;
        settle_at = $realtime + settle_ns;
        pending   = 1'b1;
    end

    always begin
        wait (pending);
        while ($realtime < settle_at)
            #(settle_at - $realtime);
        pending = 1'b0;
        cmp     = below;
    end

endmodule
