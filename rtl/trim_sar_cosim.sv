// ============================================================================
// trim_sar_cosim.sv     trim_sar with vector ports for d_cosim
// ============================================================================

// ngspice's co-simulation bridge may reorder separate ports, so the SAR is
// reached through one input and one output vector. The bits are as follows.
//
//   din[0]    clk          dout[0]   code[0]
//   din[1]    rst_n        dout[1]   code[1]
//   din[2]    test_en      dout[2]   code[2]
//   din[3]    start        dout[3]   code[3]
//   din[4]    trim_in[0]   dout[4]   done
//   din[5]    trim_in[1]   dout[5]   range_err
//   din[6]    trim_in[2]   dout[6]   half_sink
//   din[7]    trim_in[3]
//   din[8]    trim_load
//   din[9]    cmp
//
// The d_cosim instance lists each vector from its highest bit down.

`timescale 1ns/1ps

module trim_sar_cosim (
    input  wire [9:0] din,
    output wire [6:0] dout
);

    trim_sar sar (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .test_en   (din[2]),
        .start     (din[3]),
        .trim_in   (din[7:4]),
        .trim_load (din[8]),
        .cmp       (din[9]),
        .code      (dout[3:0]),
        .done      (dout[4]),
        .range_err (dout[5]),
        .half_sink (dout[6])
    );

endmodule
