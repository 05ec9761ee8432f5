// ============================================================================
// logic_bench.sv     Self-checking testbench of the search logic
// ============================================================================
`timescale 1ns / 1ps

module logic_bench;

    localparam real        PERIOD_NS = 500.0;
    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam int         MAX_EDGES = 20000;

    logic       clk           = 1'b0;
    logic       clock_on      = 1'b1;
    logic       rst_n;
    logic       en;
    logic       force_code_en = 1'b0;
    logic [5:0] force_code    = 6'd0;
    logic       lsb_only      = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       cmp_out;
    logic       det_en;

    int failures = 0;

    igulo_loop loop (.*);

    // ------------------------------------------------------------------------
    // Clock and edge record
    // ------------------------------------------------------------------------
    // The clock stops low and restarts on the same 250 ns grid
    always #(PERIOD_NS / 2.0) if (clock_on || clk) clk = ~clk;

    int  rises = 0;
    real edge_time [0:MAX_EDGES-1];

    always @(posedge clk) begin
        rises = rises + 1;
        if (rises >= MAX_EDGES) $fatal(1, "logic_bench: edge record full");
        edge_time[rises] = $realtime;
    end

    // ------------------------------------------------------------------------
    // Output monitors, cleared before each packet
    // ------------------------------------------------------------------------
    int  det_changes, done_changes;
    int  det_rise_edge, det_fall_edge, done_rise_edge;
    real det_rise_time, det_fall_time;

    task automatic clear_monitors();
        det_changes    = 0;
        done_changes   = 0;
        det_rise_edge  = -1;
        det_fall_edge  = -1;
        done_rise_edge = -1;
        det_rise_time  = -1.0;
        det_fall_time  = -1.0;
    endtask

    initial clear_monitors();

    always @(det_en) begin
        det_changes = det_changes + 1;
        if (det_en === 1'b1) begin
            det_rise_edge = rises;
            det_rise_time = $realtime;
        end else if (det_en === 1'b0) begin
            det_fall_edge = rises;
            det_fall_time = $realtime;
        end
    end

    always @(done) begin
        done_changes = done_changes + 1;
        if (done === 1'b1) done_rise_edge = rises;
    end

    // ------------------------------------------------------------------------
    // Plant and expected results
    // ------------------------------------------------------------------------
    function automatic real settled_vdet(input int code_value);
        return loop.vdet_at(loop.port_at(loop.vpa_final[code_value]));
    endfunction

    // VREP halfway between the trip code and the next, so that every code up
    // to the trip reads below target
    function automatic real vrep_for(input int trip);
        real step;
        if (trip >= 63) begin
            step = settled_vdet(63) - settled_vdet(62);
            return settled_vdet(63) + 0.5 * step + loop.offset_v;
        end
        return 0.5 * (settled_vdet(trip) + settled_vdet(trip + 1)) + loop.offset_v;
    endfunction

    task automatic place_trip(input int trip);
        loop.vrep_v = vrep_for(trip);
    endtask

    // Code after a number of decisions, from a start code and bit
    function automatic logic [5:0] expected_code(input int trip, input logic [5:0] start_code,
                                                 input int start_bit, input int decisions);
        logic [5:0] value;
        int         bit_index;
        value = start_code;
        for (int step = 0; step < decisions; step++) begin
            bit_index = start_bit - step;
            if (value > trip) value[bit_index] = 1'b0;
            if (bit_index > 0) value[bit_index - 1] = 1'b1;
        end
        return value;
    endfunction

    function automatic bit same_time(input real first, input real second);
        return (first - second < 0.0005) && (second - first < 0.0005);
    endfunction

    task automatic fail(input string name, input string message);
        $display("FAIL %s: %s", name, message);
        failures = failures + 1;
    endtask

    // ------------------------------------------------------------------------
    // Follow one search edge by edge
    // ------------------------------------------------------------------------
    // start_edge is the edge that loads the start state, or -1 when it comes
    // start_lag edges after DET_EN's rise. Until then the code must read
    // idle_code.
    task automatic follow_search(input string name, input int trip, input int start_edge,
                                 input logic [5:0] idle_code, input logic [5:0] start_code,
                                 input int start_bit, input int decisions,
                                 input int start_lag = 0);
        int         step;
        logic [5:0] wanted;
        for (int edges = 0; edges < decisions + 6; edges++) begin
            @(posedge clk);
            #1;
            if (start_edge < 0 && det_rise_edge >= 0) start_edge = det_rise_edge + start_lag;
            if (start_edge < 0 || rises < start_edge) begin
                if (code !== idle_code || done !== 1'b0)
                    fail(name, $sformatf("edge %0d before the start: code %0d done %b, expected code %0d",
                                         edges, code, done, idle_code));
                continue;
            end
            step   = rises - start_edge;
            wanted = expected_code(trip, start_code, start_bit, (step < decisions) ? step : decisions);
            if (code !== wanted)
                fail(name, $sformatf("%0d edges after the start: code %0d, expected %0d",
                                     step, code, wanted));
            if (done !== ((step >= decisions) ? 1'b1 : 1'b0))
                fail(name, $sformatf("%0d edges after the start: DONE %b", step, done));
            if (step >= decisions + 1) break;
        end
        if (start_edge < 0) begin
            fail(name, "no start edge seen");
            return;
        end
        if (done_rise_edge != start_edge + decisions)
            fail(name, $sformatf("DONE rose at edge %0d, expected %0d (start %0d + %0d)",
                                 done_rise_edge, start_edge + decisions, start_edge, decisions));
        if (code !== expected_code(trip, start_code, start_bit, decisions))
            fail(name, $sformatf("ended on code %0d, trip at %0d", code, trip));
    endtask

    // ------------------------------------------------------------------------
    // Packet from EN
    // ------------------------------------------------------------------------
    // EN rises at en_offset_ns from the rising edge two periods after the
    // current one. The capture edge must be the first rising edge after EN,
    // or the edge itself when EN lands on it exactly.
    task automatic packet_from_en(input string name, input int trip, input real en_offset_ns);
        real en_time, capture_time, first_after;
        int  capture_edge;

        en = 1'b0;
        lsb_only = 1'b0;
        force_code_en = 1'b0;
        place_trip(trip);
        @(posedge clk);
        clear_monitors();
        #(2.0 * PERIOD_NS + en_offset_ns) en = 1'b1;
        en_time = $realtime;
        // Read the outputs 1 ps after EN, unless that is the edge itself
        #0.001;
        if ((en_offset_ns > 0.0 || en_offset_ns < -0.0015) && (det_en !== 1'b0 || code !== MID_SCALE))
            fail(name, "DET_EN or the code moved with EN, ahead of any edge");

        follow_search(name, trip, -1, MID_SCALE, MID_SCALE, 5, 6);

        capture_edge = det_rise_edge;
        if (capture_edge < 0) return;
        capture_time = edge_time[capture_edge];
        first_after  = (en_offset_ns > 0.0) ? en_time + PERIOD_NS - en_offset_ns
                                            : en_time - en_offset_ns;
        if (!same_time(det_rise_time, capture_time))
            fail(name, $sformatf("DET_EN rose at %0.3f ns, not at a rising edge", det_rise_time));
        if (en_offset_ns == 0.0) begin
            if (!same_time(capture_time, en_time) && !same_time(capture_time, en_time + PERIOD_NS))
                fail(name, $sformatf("EN on the edge at %0.3f ns was captured at %0.3f ns",
                                     en_time, capture_time));
        end else if (!same_time(capture_time, first_after))
            fail(name, $sformatf("EN at %0.3f ns was captured at %0.3f ns, expected %0.3f ns",
                                 en_time, capture_time, first_after));
        if (det_changes != 2 || det_fall_edge != done_rise_edge)
            fail(name, $sformatf("DET_EN changed %0d times, fell at edge %0d, DONE at %0d",
                                 det_changes, det_fall_edge, done_rise_edge));
        if (done_changes != 1)
            fail(name, $sformatf("DONE changed %0d times", done_changes));

        @(negedge clk) #1;
        if (cmp_out !== 1'b0 || det_en !== 1'b0)
            fail(name, "comparator still enabled after DONE");
        en = 1'b0;
        #1;
        if (code !== MID_SCALE || done !== 1'b0 || det_en !== 1'b0)
            fail(name, $sformatf("EN low left code %0d done %b DET_EN %b", code, done, det_en));
    endtask

    // ------------------------------------------------------------------------
    // Forced code, comparator pin and the restart when FORCE falls
    // ------------------------------------------------------------------------
    task automatic forced_codes(input int trip);
        string name;
        int    forced;
        name = $sformatf("force, trip %0d", trip);

        en = 1'b0;
        lsb_only = 1'b0;
        force_code = 6'd0;
        force_code_en = 1'b1;
        place_trip(trip);
        @(posedge clk) #100 en = 1'b1;
        @(posedge clk) #1;
        if (det_en !== 1'b1) fail(name, "DET_EN low while forced");

        // Upward staircase, then scattered codes with large steps both ways
        for (int step = 0; step < 128; step++) begin
            forced = (step < 64) ? step : ((step - 64) * 29 + 11) % 64;
            @(posedge clk) #10 force_code = forced[5:0];
            #1;
            if (code !== forced[5:0]) fail(name, $sformatf("code %0d with FORCE_CODE %0d", code, forced));
            @(negedge clk) #1;
            if (cmp_out !== (forced > trip))
                fail(name, $sformatf("CMP_OUT %b at forced code %0d", cmp_out, forced));
            if (done !== 1'b0 || det_en !== 1'b1)
                fail(name, $sformatf("DONE %b DET_EN %b while forced", done, det_en));
        end

        // FORCE falls with EN high
        @(posedge clk) #100;
        clear_monitors();
        force_code_en = 1'b0;
        #1;
        if (code !== MID_SCALE) fail(name, $sformatf("code %0d when FORCE fell", code));
        follow_search({name, ", restart"}, trip, rises + 1, MID_SCALE, MID_SCALE, 5, 6);
        if (det_en !== 1'b0) fail(name, "DET_EN high after the restarted search");

        // FORCE again after DONE
        force_code = 6'd5;
        force_code_en = 1'b1;
        #1;
        if (code !== 6'd5 || det_en !== 1'b1)
            fail(name, $sformatf("FORCE after DONE gave code %0d DET_EN %b", code, det_en));
        @(posedge clk) #1;
        if (done !== 1'b0) fail(name, "DONE stayed high under FORCE");
        force_code_en = 1'b0;
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Last bit only
    // ------------------------------------------------------------------------
    task automatic last_bit(input int trip, input logic [5:0] forced, input logic from_en);
        string      name;
        logic [5:0] start_code;
        name = $sformatf("LSB_ONLY from %s, FORCE_CODE %0d, trip %0d",
                         from_en ? "EN" : "FORCE", forced, trip);
        start_code = {forced[5:1], 1'b1};

        en = 1'b0;
        force_code = forced;
        lsb_only = 1'b1;
        place_trip(trip);
        if (from_en) begin
            force_code_en = 1'b0;
            @(posedge clk);
            clear_monitors();
            #100 en = 1'b1;
            follow_search(name, trip, -1, MID_SCALE, start_code, 0, 1, 1);
        end else begin
            force_code_en = 1'b1;
            @(posedge clk) #100 en = 1'b1;
            repeat (3) @(posedge clk);
            #100;
            clear_monitors();
            force_code_en = 1'b0;
            #1;
            if (code !== start_code) fail(name, $sformatf("code %0d when FORCE fell", code));
            follow_search(name, trip, rises + 1, start_code, start_code, 0, 1);
        end
        lsb_only = 1'b0;
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Reset or EN low in the middle of a search
    // ------------------------------------------------------------------------
    task automatic interrupted(input int trip, input logic by_reset);
        string name;
        name = by_reset ? $sformatf("reset mid-search, trip %0d", trip)
                        : $sformatf("EN low mid-search, trip %0d", trip);

        en = 1'b0;
        force_code_en = 1'b0;
        lsb_only = 1'b0;
        place_trip(trip);
        @(posedge clk) #100 en = 1'b1;
        repeat (4) @(posedge clk);
        #120;
        if (by_reset) rst_n = 1'b0;
        else          en = 1'b0;
        #1;
        if (code !== MID_SCALE || done !== 1'b0 || det_en !== 1'b0)
            fail(name, $sformatf("code %0d done %b DET_EN %b while cleared", code, done, det_en));
        #200;
        clear_monitors();
        rst_n = 1'b1;
        en = 1'b1;
        follow_search(name, trip, -1, MID_SCALE, MID_SCALE, 5, 6);
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Second packet with the clock stopped while EN is low
    // ------------------------------------------------------------------------
    task automatic stopped_clock(input int first_trip, input int second_trip);
        string name;
        name = "second packet after a stopped clock";

        en = 1'b0;
        force_code_en = 1'b0;
        lsb_only = 1'b0;
        place_trip(first_trip);
        @(posedge clk);
        clear_monitors();
        #130 en = 1'b1;
        follow_search("first packet before a stopped clock", first_trip, -1,
                      MID_SCALE, MID_SCALE, 5, 6);

        @(negedge clk) clock_on = 1'b0;
        #400 en = 1'b0;
        #1;
        if (code !== MID_SCALE || done !== 1'b0 || det_en !== 1'b0)
            fail(name, $sformatf("EN low with the clock stopped left code %0d done %b DET_EN %b",
                                 code, done, det_en));
        place_trip(second_trip);
        #2000;
        clear_monitors();
        en = 1'b1;
        #700;
        if (code !== MID_SCALE || det_en !== 1'b0 || det_changes != 0)
            fail(name, "outputs moved with EN while the clock was stopped");
        clock_on = 1'b1;
        follow_search(name, second_trip, -1, MID_SCALE, MID_SCALE, 5, 6);
        if (det_changes != 2) fail(name, $sformatf("DET_EN changed %0d times", det_changes));
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Clear released across the capture edge, one flop apart
    // ------------------------------------------------------------------------
    // EN rises 1 ps ahead of a rising edge, and 1 ps after that edge the
    // flops that missed it are put back to their reset values: one flop when
    // it is late, and every other cleared flop, or every other but en_q, when
    // it is early. load_q has no clear.
    localparam int CLEARED_FLOPS = 14;

    typedef enum int {LATE, EARLY_ALONE, EARLY_WITH_EN_Q} split_order;

    function automatic string order_name(input split_order order);
        if (order == LATE)        return "late";
        if (order == EARLY_ALONE) return "early";
        return "early with en_q";
    endfunction

    function automatic string flop_name(input int flop);
        if (flop == 0)  return "en_q";
        if (flop <= 6)  return $sformatf("trial_q[%0d]", flop - 1);
        if (flop <= 12) return $sformatf("code_q[%0d]", flop - 7);
        return "done_q";
    endfunction

    task put_back(input int flop);
        logic [5:0] value;
        if (flop == 0) begin
            force loop.search.en_q = 1'b0;
            release loop.search.en_q;
        end else if (flop <= 6) begin
            value = loop.search.trial_q;
            value[flop - 1] = MID_SCALE[flop - 1];
            force loop.search.trial_q = value;
            release loop.search.trial_q;
        end else if (flop <= 12) begin
            value = loop.search.code_q;
            value[flop - 7] = MID_SCALE[flop - 7];
            force loop.search.code_q = value;
            release loop.search.code_q;
        end else begin
            force loop.search.done_q = 1'b0;
            release loop.search.done_q;
        end
    endtask

    task automatic split_release(input int trip, input logic from_lsb, input logic [5:0] forced,
                                 input int flop, input split_order order);
        string      name;
        logic [5:0] start_code, wanted;
        logic [5:0] codes [0:11];
        logic       dones [0:11];
        int         start_bit, decisions, capture_edge, fits, offset;
        bit         same;
        name = $sformatf("%s from EN, trip %0d, %s %s", from_lsb ? "LSB_ONLY" : "search", trip,
                         flop_name(flop), order_name(order));
        start_code = from_lsb ? {forced[5:1], 1'b1} : MID_SCALE;
        start_bit  = from_lsb ? 0 : 5;
        decisions  = from_lsb ? 1 : 6;

        en = 1'b0;
        force_code_en = 1'b0;
        force_code = forced;
        lsb_only = from_lsb;
        place_trip(trip);
        @(posedge clk) #(PERIOD_NS - 0.001) en = 1'b1;
        @(posedge clk);
        capture_edge = rises;
        #0.001;
        if (order == LATE) put_back(flop);
        else
            for (int other = 0; other < CLEARED_FLOPS; other++)
                if (other != flop && !(order == EARLY_WITH_EN_Q && other == 0)) put_back(other);

        for (int step = 0; step < 12; step++) begin
            if (step > 0) @(posedge clk);
            #1;
            codes[step] = code;
            dones[step] = done;
        end

        // Start state loaded at the capture edge or one edge later, or two
        // when LSB_ONLY loads it one edge after the capture
        fits = 0;
        for (int lag = 0; lag <= (from_lsb ? 2 : 1); lag++) begin
            offset = lag;
            same = 1'b1;
            for (int step = 0; step < 12; step++) begin
                if (step < offset) wanted = MID_SCALE;
                else wanted = expected_code(trip, start_code, start_bit,
                                            (step - offset < decisions) ? step - offset : decisions);
                if (codes[step] !== wanted || dones[step] !== (step - offset >= decisions))
                    same = 1'b0;
            end
            if (same) fits++;
        end
        if (fits == 0)
            fail(name, $sformatf("no start from edge %0d fits: code %0d done %b DET_EN %b at the end",
                                 capture_edge, code, done, det_en));
        if (det_en !== 1'b0) fail(name, "DET_EN high after the search");
        lsb_only = 1'b0;
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        int trip;
        real offset;

        // Reset from unknown levels, so that the clear is an event
        #1;
        rst_n = 1'b0;
        en    = 1'b0;
        #100 rst_n = 1'b1;

        // Every final code
        for (int target = 0; target < 64; target++)
            packet_from_en($sformatf("search to code %0d", target), target, 100.0 + 3.0 * target);

        // Forced codes and the restart
        forced_codes(37);
        forced_codes(0);
        forced_codes(63);

        // Last bit, kept and cleared, from FORCE and from EN
        last_bit(20, 6'd20, 1'b0);
        last_bit(21, 6'd20, 1'b0);
        last_bit(21, 6'd40, 1'b0);
        last_bit(21, 6'd6,  1'b0);
        last_bit(63, 6'd62, 1'b0);
        last_bit(0,  6'd1,  1'b0);
        last_bit(20, 6'd21, 1'b1);
        last_bit(33, 6'd32, 1'b1);

        // Reset and EN low in the middle of a search
        interrupted(44, 1'b1);
        interrupted(9,  1'b0);

        // Second packet
        stopped_clock(40, 19);

        // Clear released across the capture edge, each flop late and early
        for (int flop = 0; flop < CLEARED_FLOPS; flop++)
            for (int order = LATE; order <= (flop ? EARLY_WITH_EN_Q : EARLY_ALONE); order++) begin
                split_release(20, 1'b1, 6'd21, flop, split_order'(order));
                split_release(21, 1'b1, 6'd20, flop, split_order'(order));
                split_release((flop * 19 + 7) % 64, 1'b0, 6'd0, flop, split_order'(order));
            end

        // EN across a rising edge in 1 ps steps, then over the whole period
        for (int step = -50; step <= 50; step++) begin
            trip = ((step + 50) * 23 + 5) % 64;
            offset = 0.001 * step;
            packet_from_en($sformatf("EN at %0d ps from the edge", step), trip, offset);
        end
        for (int step = -50; step <= 50; step++) begin
            trip = ((step + 50) * 37 + 11) % 64;
            offset = 5.0 * step;
            packet_from_en($sformatf("EN at %0d ns from the edge", 5 * step), trip, offset);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // Time-out by simulated time, in case a wait never ends
    initial begin
        #(20_000_000);
        $fatal(1, "logic_bench: time-out");
    end

endmodule
