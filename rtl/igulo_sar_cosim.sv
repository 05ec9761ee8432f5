// ============================================================================
// igulo_sar_cosim.sv  Vector ports of the search logic for d_cosim
// ============================================================================
// vlnggen reorders scalar ports, so the cosimulated module has one input and
// one output vector. The first node of an XSPICE vector is bit 11 (or 8) here.
module igulo_sar_cosim (
    input  logic [11:0] pins_in,
    output logic [8:0]  pins_out
);

    igulo_sar search (
        .clk           (pins_in[11]),
        .rst_n         (pins_in[10]),
        .en            (pins_in[9]),
        .force_code_en (pins_in[8]),
        .force_code    (pins_in[7:2]),
        .lsb_only      (pins_in[1]),
        .cmp           (pins_in[0]),
        .code          (pins_out[8:3]),
        .done          (pins_out[2]),
        .det_en        (pins_out[1]),
        .cmp_en        (pins_out[0])
    );

endmodule
