// ============================================================================
// dac_units.svh         DAC offset and tester reference in DAC units
// ============================================================================

    localparam real FIXED_UNITS = 18.0;
    localparam real REFERENCE   = 25.0;
