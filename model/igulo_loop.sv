// ============================================================================
// igulo_loop.sv      Real-number model of the Igulo supply search
// ============================================================================
`timescale 1ns / 1ps

module igulo_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       force_code_en,
    input  logic [5:0] force_code,
    input  logic       lsb_only,
    output logic [5:0] code,
    output logic       done,
    output logic       cmp_out,
    output logic       det_en
);

    localparam real STEP_NS    = 1.0;
    localparam int  MAX_POINTS = 64;

    // ------------------------------------------------------------------------
    // Block parameters, read from a file of "name value" and
    // "name index value" lines (+params=FILE)
    // ------------------------------------------------------------------------
    // DAC and LDO
    real vpa_final [0:63];        // settled VPA at each code (V)
    real tau_fast_ns;             // main settling time constant
    real tau_tail_ns;             // slow tail time constant
    real tail_share;              // share of a step that settles with the tail
    real tau_start_ns;            // start-up time constant from EN
    real start_delay_ns;          // dead time before the start-up term moves

    // PA chain into the port load
    int  port_points;
    real port_vpa [0:MAX_POINTS-1];   // VPA (V)
    real port_mv  [0:MAX_POINTS-1];   // port fundamental (mV peak)

    // Detector on the PA's own waveform at this load
    int  det_points;
    real det_port_mv [0:MAX_POINTS-1];  // port fundamental (mV peak)
    real det_v       [0:MAX_POINTS-1];  // settled VDET (V)
    real tau_attack_ns;                 // VDET rise time constant
    real droop_v_per_us;                // VDET fall rate

    // Replica and comparator
    real vrep_v;                  // settled VREP at the bench's VTARGET
    real offset_v;                // input-referred offset, positive raises VDET

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real vpa_fast_v, vpa_tail_v, vpa_v;
    real port_now_mv;
    real vdet_v;
    real vrep_now_v;
    logic cmp_en;
    logic cmp_q;

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------
    // Icarus takes no array arguments, so each table has its own lookup
    function automatic real port_at(input real vpa);
        int k;
        if (port_points < 2) $fatal(1, "igulo_loop: port table has fewer than two points");
        if (vpa <= port_vpa[0]) return port_mv[0];
        for (k = 1; k < port_points; k++)
            if (vpa <= port_vpa[k])
                return port_mv[k-1] + (port_mv[k] - port_mv[k-1])
                       * (vpa - port_vpa[k-1]) / (port_vpa[k] - port_vpa[k-1]);
        return port_mv[port_points-1];
    endfunction

    function automatic real vdet_at(input real port);
        int k;
        if (det_points < 2) $fatal(1, "igulo_loop: detector table has fewer than two points");
        if (port <= det_port_mv[0]) return det_v[0];
        for (k = 1; k < det_points; k++)
            if (port <= det_port_mv[k])
                return det_v[k-1] + (det_v[k] - det_v[k-1])
                       * (port - det_port_mv[k-1]) / (det_port_mv[k] - det_port_mv[k-1]);
        return det_v[det_points-1];
    endfunction

    // Port amplitude at which the settled VDET plus offset equals VREP
    function automatic real trip_mv();
        real low, high, middle;
        int k;
        low  = det_port_mv[0];
        high = det_port_mv[det_points-1];
        for (k = 0; k < 60; k++) begin
            middle = 0.5 * (low + high);
            if (vdet_at(middle) + offset_v > vrep_v) high = middle;
            else                                     low  = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    task automatic read_params(input string path);
        int    file, index, count;
        string line, name;
        real   value;
        int    seen_vpa;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "igulo_loop: cannot open %s", path);
        port_points = 0;
        det_points  = 0;
        seen_vpa    = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            // Icarus mis-compiles case on strings, so the names go through if
            count = $sscanf(line, "%s", name);
            if (name == "vpa_final" || name == "port_vpa" || name == "port_mv" ||
                name == "det_port_mv" || name == "det_v") begin
                count = $sscanf(line, "%s %d %f", name, index, value);
                if (count != 3) $fatal(1, "igulo_loop: unreadable line '%s'", line);
                if (index < 0 || index >= MAX_POINTS)
                    $fatal(1, "igulo_loop: index out of range in '%s'", line);
                if (name == "vpa_final") begin
                    if (index > 63) $fatal(1, "igulo_loop: no code %0d", index);
                    vpa_final[index] = value;
                    seen_vpa++;
                end
                else if (name == "port_vpa")    port_vpa[index] = value;
                else if (name == "port_mv")     port_mv[index] = value;
                else if (name == "det_port_mv") det_port_mv[index] = value;
                else if (name == "det_v")       det_v[index] = value;
                else $fatal(1, "igulo_loop: unknown table '%s'", name);
                if (name == "port_mv" && index + 1 > port_points) port_points = index + 1;
                if (name == "det_v"   && index + 1 > det_points)  det_points  = index + 1;
            end else begin
                count = $sscanf(line, "%s %f", name, value);
                if (count != 2) $fatal(1, "igulo_loop: unreadable line '%s'", line);
                if      (name == "tau_fast_ns")    tau_fast_ns    = value;
                else if (name == "tau_tail_ns")    tau_tail_ns    = value;
                else if (name == "tail_share")     tail_share     = value;
                else if (name == "tau_start_ns")   tau_start_ns   = value;
                else if (name == "start_delay_ns") start_delay_ns = value;
                else if (name == "tau_attack_ns")  tau_attack_ns  = value;
                else if (name == "droop_v_per_us") droop_v_per_us = value;
                else if (name == "vrep_v")         vrep_v         = value;
                else if (name == "offset_v")       offset_v       = value;
                else $fatal(1, "igulo_loop: unknown parameter '%s'", name);
            end
        end
        $fclose(file);
        if (seen_vpa != 64) $fatal(1, "igulo_loop: %0d of 64 VPA codes in %s", seen_vpa, path);
    endtask

    initial begin
        string path;
        tau_fast_ns    = -1;
        tau_tail_ns    = -1;
        tail_share     = -1;
        tau_start_ns   = -1;
        start_delay_ns = 0;
        tau_attack_ns  = -1;
        droop_v_per_us = -1;
        vrep_v         = -1;
        offset_v       = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "igulo_loop: no +params=FILE");
        read_params(path);
        if (tau_fast_ns <= 0 || tau_tail_ns <= 0 || tail_share < 0 || tau_start_ns <= 0 || start_delay_ns < 0 ||
            tau_attack_ns <= 0 || droop_v_per_us <= 0 || vrep_v <= 0)
            $fatal(1, "igulo_loop: a parameter is missing from %s", path);
        vpa_fast_v = 0.0;
        vpa_tail_v = 0.0;
        vpa_v      = 0.0;
        vdet_v     = 0.0;
        vrep_now_v = 0.0;
    end

    // ------------------------------------------------------------------------
    // Search logic, the RTL itself
    // ------------------------------------------------------------------------
    igulo_sar search (
        .clk           (clk),
        .rst_n         (rst_n),
        .en            (en),
        .force_code_en (force_code_en),
        .force_code    (force_code),
        .lsb_only      (lsb_only),
        .cmp           (cmp_q),
        .code          (code),
        .done          (done),
        .det_en        (det_en),
        .cmp_en        (cmp_en)
    );

    // ------------------------------------------------------------------------
    // Analog blocks, stepped in time
    // ------------------------------------------------------------------------
    // VPA = (1 - tail_share) * fast part + tail_share * tail part, each a
    // first-order approach to the code's settled value. From EN the LDO starts
    // with its own dead time and time constant.
    real start_weight;
    real enabled_ns;
    real settled;
    always begin
        #(STEP_NS);
        if (!en) begin
            vpa_fast_v   = 0.0;
            vpa_tail_v   = 0.0;
            start_weight = 0.0;
            enabled_ns   = 0.0;
        end else begin
            enabled_ns = enabled_ns + STEP_NS;
            if (enabled_ns > start_delay_ns)
                start_weight = start_weight + (1.0 - start_weight) * STEP_NS / tau_start_ns;
            vpa_fast_v   = vpa_fast_v + (vpa_final[code] - vpa_fast_v) * STEP_NS / tau_fast_ns;
            vpa_tail_v   = vpa_tail_v + (vpa_final[code] - vpa_tail_v) * STEP_NS / tau_tail_ns;
        end
        vpa_v = start_weight * ((1.0 - tail_share) * vpa_fast_v + tail_share * vpa_tail_v);
        port_now_mv = port_at(vpa_v);

        // Detector and replica: follow a rise, droop at a fixed rate, hold
        // nodes grounded while DET_EN is low
        if (!det_en) begin
            vdet_v     = 0.0;
            vrep_now_v = 0.0;
        end else begin
            vrep_now_v = vrep_now_v + (vrep_v - vrep_now_v) * STEP_NS / tau_attack_ns;
            settled = vdet_at(port_now_mv);
            if (settled > vdet_v) vdet_v = vdet_v + (settled - vdet_v) * STEP_NS / tau_attack_ns;
            else if (vdet_v - settled > droop_v_per_us * STEP_NS * 1e-3)
                vdet_v = vdet_v - droop_v_per_us * STEP_NS * 1e-3;
            else vdet_v = settled;
        end
    end

    // Comparator strobes on the falling CLK edge, while enabled
    always @(negedge clk or negedge cmp_en)
        if (!cmp_en) cmp_q <= 1'b0;
        else         cmp_q <= (vdet_v + offset_v > vrep_now_v);

    assign cmp_out = cmp_q;

endmodule
