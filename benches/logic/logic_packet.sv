// ============================================================================
// logic_packet.sv    Second packet after EN low, clock stopped or running
// ============================================================================
`timescale 1ns / 1ps

module logic_packet;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       force_code_en = 1'b0;
    logic [5:0] force_code = 6'd0;
    logic       lsb_only = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       done;
    logic       det_en;
    logic       cmp_en;
    logic       clock_on = 1'b1;
    integer     trip = 40;
    integer     failures = 0;

    igulo_sar search (.*);

    // 2 MHz clock that can stop low
    always #250 if (clock_on || clk) clk = ~clk;

    // Port above target from the trip code up, decided at the falling edge
    always @(negedge clk) cmp <= (code >= trip);

    task automatic expect_search(input string name, input integer expected);
        integer edges;
        edges = 0;
        while (!done && edges < 10) begin
            @(posedge clk);
            #1 edges = edges + 1;
        end
        if (!done || code != expected[5:0] || edges != 7) begin
            $display("%s: done %0d code %0d after %0d edges, expected code %0d after 7",
                     name, done, code, edges, expected);
            failures = failures + 1;
        end
    endtask

    initial begin
        #100 rst_n = 1'b1;

        // Packet 1
        #330 en = 1'b1;
        expect_search("first packet", 39);

        // Packet 2 with the clock stopped while EN is low
        trip = 20;
        @(negedge clk) clock_on = 1'b0;
        #400 en = 1'b0;
        #2000;
        if (done || code != 6'b100000) begin
            $display("EN low: done %0d code %0d, expected 0 and 32", done, code);
            failures = failures + 1;
        end
        en = 1'b1;
        #700 clock_on = 1'b1;
        expect_search("packet after a stopped clock", 19);

        // Packet 3 with EN low for 300 ns between two rising edges
        trip = 50;
        @(posedge clk) #100 en = 1'b0;
        #300 en = 1'b1;
        expect_search("packet after a short EN low", 49);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
