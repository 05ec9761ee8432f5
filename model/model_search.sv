// ============================================================================
// model_search.sv    One search of the loop model from enable
// ============================================================================
`timescale 1ns / 1ps

module model_search;

    localparam real HALF_PERIOD_NS = 250.0;
    localparam real EN_AFTER_EDGE  = 0.01;
    localparam real SETTLE_NS      = 300.0;
    localparam real LIMIT_NS       = 20000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       cmp_out;
    logic       det_en;

    igulo_loop dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .en            (en),
        .force_code_en (1'b0),
        .force_code    (6'd0),
        .lsb_only      (1'b0),
        .code          (code),
        .done          (done),
        .cmp_out       (cmp_out),
        .det_en        (det_en)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // EN rises just after a rising CLK edge, the latest phase for the capture
    real t_enable;
    real final_mv;
    initial begin
        #(100.0) rst_n = 1'b1;
        @(posedge clk);
        #(EN_AFTER_EDGE) en = 1'b1;
        t_enable = $realtime;
    end

    initial begin
        #(LIMIT_NS) $fatal(1, "model_search: DONE never rose");
    end

    initial begin
        @(posedge done);
        $display("search_us = %.4f", ($realtime - t_enable) * 1e-3);
        // Read at the middle of the transistor search's port window
        #(SETTLE_NS);
        final_mv = dut.port_now_mv;
        $display("final_code = %0d", code);
        $display("port_mv = %.4f", final_mv);
        $display("trip_mv = %.4f", dut.trip_mv());
        if (code > 0) $display("below_mv = %.4f", dut.port_at(dut.vpa_final[code - 1]));
        else          $display("below_mv = 0");
        if (code < 63) $display("above_mv = %.4f", dut.port_at(dut.vpa_final[code + 1]));
        else           $display("above_mv = 0");
        $finish;
    end

endmodule
