// ============================================================================
// logic_reset.sv     Unknown outputs of the search logic after reset
// ============================================================================
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD_NS = 500.0;

    // Controls shared by both copies, unknown until power-up
    logic       clk;
    logic       rst_n;
    logic       en;
    logic       force_code_en;

    // Data at their reset levels, and unknown
    logic [5:0] force_code = 6'd0;
    logic       lsb_only   = 1'b0;
    logic       cmp        = 1'b0;
    logic [5:0] unknown_code = 6'bxxxxxx;
    logic       unknown_lsb  = 1'bx;
    logic       unknown_cmp  = 1'bx;

    // Outputs of each copy as {CODE[5:0], DONE, DET_EN, CMP_EN}
    logic [8:0] outputs_levels;
    logic [8:0] outputs_unknown;

    int unknown_outputs = 0;
    int checks = 0;

    igulo_sar levels (
        .clk (clk), .rst_n (rst_n), .en (en), .force_code_en (force_code_en),
        .force_code (force_code), .lsb_only (lsb_only), .cmp (cmp),
        .code (outputs_levels[8:3]), .done (outputs_levels[2]),
        .det_en (outputs_levels[1]), .cmp_en (outputs_levels[0])
    );

    igulo_sar unknown (
        .clk (clk), .rst_n (rst_n), .en (en), .force_code_en (force_code_en),
        .force_code (unknown_code), .lsb_only (unknown_lsb), .cmp (unknown_cmp),
        .code (outputs_unknown[8:3]), .done (outputs_unknown[2]),
        .det_en (outputs_unknown[1]), .cmp_en (outputs_unknown[0])
    );

    function automatic string output_name(input int bit_index);
        if (bit_index >= 3) return $sformatf("CODE[%0d]", bit_index - 3);
        if (bit_index == 2) return "DONE";
        if (bit_index == 1) return "DET_EN";
        return "CMP_EN";
    endfunction

    task automatic check_copy(input string phase, input string copy, input logic [8:0] outputs);
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                $display("UNKNOWN %s, %s: %s = %b", phase, copy, output_name(bit_index),
                         outputs[bit_index]);
                unknown_outputs++;
            end
    endtask

    task automatic check_outputs(input string phase);
        check_copy(phase, "data at reset levels", outputs_levels);
        check_copy(phase, "data unknown in reset", outputs_unknown);
        checks++;
    endtask

    task automatic clock_periods(input string phase, input int periods);
        repeat (periods) begin
            #(PERIOD_NS / 2.0 - 1.0) clk = 1'b1;
            #1 check_outputs({phase, ", after a rising edge"});
            #(PERIOD_NS / 2.0 - 1.0) clk = 1'b0;
            #1 check_outputs({phase, ", after a falling edge"});
        end
    endtask

    initial begin
        // Reset asserted from unknown levels with the clock stopped
        #10;
        clk           = 1'b0;
        rst_n         = 1'b0;
        en            = 1'b0;
        force_code_en = 1'b0;
        #1 check_outputs("reset, clock stopped");

        // Clock running in reset
        clock_periods("reset, clock running", 4);

        // Reset released, EN still low
        rst_n = 1'b1;
        #1 check_outputs("reset released, EN low");
        clock_periods("reset released, EN low", 4);

        // EN released between edges, with the second copy's data now driven
        // and LSB_ONLY high, through both searches and past DONE
        unknown_code = 6'd21;
        unknown_lsb  = 1'b1;
        unknown_cmp  = 1'b1;
        #(PERIOD_NS / 4.0) en = 1'b1;
        #1 check_outputs("EN released");
        clock_periods("EN high", 10);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
