// ============================================================================
// igulo_sar.sv       Successive-approximation search for the PA supply
// ============================================================================
module igulo_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       force_code_en,
    input  logic [5:0] force_code,
    input  logic       lsb_only,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       det_en,
    output logic       cmp_en
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // EN low clears the whole search at once, so a packet that starts with the
    // clock stopped still gets a search at its first edge.
    logic clear_n;
    assign clear_n = rst_n & en;

    // EN capture, the only flop that sees EN rise
    logic en_q;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) en_q <= 1'b0;
        else          en_q <= 1'b1;

    // Search state
    logic       load_q;
    logic [5:0] trial_q;
    logic [5:0] code_q;
    logic       done_q;
    logic [5:0] start_trial;
    logic [5:0] start_code;

    assign start_trial = lsb_only ? 6'b000001 : MID_SCALE;
    assign start_code  = lsb_only ? {force_code[5:1], 1'b1} : MID_SCALE;

    // A decision needs one strobe on the start code. The edge after FORCE, and
    // the one after an LSB_ONLY capture, load the start state instead. load_q
    // has no clear because it must sample at the capture edge itself.
    always_ff @(posedge clk)
        load_q <= force_code_en || (lsb_only && !en_q);

    // en_q clears the search state, so its release is timed to CLK like any
    // data path and no flop but en_q sees EN's own release.
    always_ff @(posedge clk or negedge en_q)
        if (!en_q) begin
            trial_q <= MID_SCALE;
            code_q  <= MID_SCALE;
            done_q  <= 1'b0;
        end else if (force_code_en || load_q) begin
            trial_q <= start_trial;
            code_q  <= start_code;
            done_q  <= 1'b0;
        end else if (!done_q) begin
            // Comparator high means the port is above target
            code_q  <= ((cmp ? code_q & ~trial_q : code_q) | (trial_q >> 1));
            trial_q <= trial_q >> 1;
            done_q  <= trial_q[0];
        end

    // Outputs
    assign code   = force_code_en ? force_code : code_q;
    assign done   = done_q;
    // DET_EN follows the captured EN, not the pin, so that an EN edge just
    // ahead of CLK changes no output until that edge. The first strobe still
    // comes a whole period after the detector starts.
    assign det_en = en_q && (force_code_en || !done_q);
    assign cmp_en = det_en;

endmodule
