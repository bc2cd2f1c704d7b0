// =============================================================================
// bgr_testctl.sv  test-mode decoder of the reference
// =============================================================================

module bgr_testctl (
    input  logic en,
    input  logic sel1,
    input  logic sel0,
    output logic s_vbe,
    output logic s_ptat,
    output logic s_vref,
    output logic s_gnd,
    output logic buf_en,
    output logic buf_enb
);

    // Buffer enable
    assign buf_en  = en;
    assign buf_enb = ~en;

    // Channel switches
    // A low EN forces every product to 0, so the outputs are known while the
    // selects are still x. S_GND is the NOR of the three channels, as in the
    // transistor decoder, so it is also on while EN is low.
    assign s_vbe  = en & ~sel1 & ~sel0;
    assign s_ptat = en & ~sel1 &  sel0;
    assign s_vref = en &  sel1 & ~sel0;
    assign s_gnd  = ~(s_vbe | s_ptat | s_vref);

endmodule
