`timescale 1ns / 1ps

module palm_control_tb;

    localparam real PERIOD     = 31.25;
    localparam int  EDGE_LIMIT = 200;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       en         = 1'b0;
    logic       range_5m   = 1'b0;
    logic [4:0] gm_code_in = 5'd0;
    logic [4:0] q_code_in  = 5'd0;

    wire       reg_en;
    wire       int_rst;
    wire       int_rst_n;
    wire       bank_en;
    wire       ready;
    wire [4:0] gm_code;
    wire [4:0] q_code;

    int passed = 0;
    int failed = 0;

    palm_control dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .range_5m   (range_5m),
        .gm_code_in (gm_code_in),
        .q_code_in  (q_code_in),
        .reg_en     (reg_en),
        .int_rst    (int_rst),
        .int_rst_n  (int_rst_n),
        .bank_en    (bank_en),
        .ready      (ready),
        .gm_code    (gm_code),
        .q_code     (q_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic bit outputs_unknown();
        return (^{reg_en, int_rst, int_rst_n, bank_en, ready, gm_code, q_code}) === 1'bx;
    endfunction

    task automatic report(input string name, input string detail);
        if (detail == "") begin
            $display("PASS %s", name);
            passed++;
        end else begin
            $display("FAIL %s: %s", name, detail);
            failed++;
        end
    endtask

    task automatic note(inout string detail, input string text);
        if (detail == "")
            detail = text;
    endtask

    // code monitor
    logic       watching = 1'b0;
    logic       watch_q  = 1'b0;
    logic [4:0] watch_old;
    logic [4:0] watch_new;
    string      violation = "";

    always @(gm_code or q_code) begin
        if (watching) begin
            if (watch_q ? (q_code !== watch_old && q_code !== watch_new)
                        : (gm_code !== watch_old && gm_code !== watch_new))
                if (violation == "" && watch_q)
                    violation = $sformatf("q_code read %b at %0.3f ns", q_code, $realtime);
                else if (violation == "")
                    violation = $sformatf("gm_code read %b at %0.3f ns", gm_code, $realtime);
        end
    end

    // sequence measurement
    // Edges are counted from en rising. Outputs are sampled 1 ns after each edge.
    task automatic measure_sequence(output int reg_en_edge, output int release_edge,
                                    output int ready_edge, output real ready_delay,
                                    output string detail);
        real en_time;

        reg_en_edge  = -1;
        release_edge = -1;
        ready_edge   = -1;
        ready_delay  = -1.0;
        detail       = "";

        @(posedge clk);
        #(PERIOD / 3);
        en      = 1'b1;
        en_time = $realtime;

        for (int edge_index = 1; edge_index <= EDGE_LIMIT; edge_index++) begin
            @(posedge clk);
            #1;
            if (outputs_unknown())
                note(detail, $sformatf("unknown output at edge %0d", edge_index));
            if (int_rst_n !== ~int_rst)
                note(detail, $sformatf("int_rst_n is not the complement of int_rst at edge %0d", edge_index));

            if (reg_en_edge < 0 && reg_en === 1'b1)
                reg_en_edge = edge_index;
            if (reg_en_edge >= 0 && reg_en !== 1'b1)
                note(detail, $sformatf("reg_en fell at edge %0d", edge_index));
            if (reg_en_edge < 0 && (int_rst !== 1'b1 || ready !== 1'b0))
                note(detail, $sformatf("int_rst low or ready high before reg_en at edge %0d", edge_index));

            if (release_edge < 0 && int_rst === 1'b0)
                release_edge = edge_index;
            if (release_edge >= 0 && int_rst !== 1'b0)
                note(detail, $sformatf("int_rst rose again at edge %0d", edge_index));

            if (ready_edge < 0 && ready === 1'b1) begin
                ready_edge  = edge_index;
                ready_delay = $realtime - 1.0 - en_time;
            end
            if (ready_edge >= 0 && ready !== 1'b1)
                note(detail, $sformatf("ready fell at edge %0d", edge_index));
            if (ready_edge >= 0 && release_edge < 0)
                note(detail, "ready before int_rst release");

            if (ready_edge >= 0 && edge_index >= ready_edge + 4)
                break;
        end
    endtask

    task automatic settle_codes(input logic [4:0] gm_value, input logic [4:0] q_value,
                                inout string detail);
        @(negedge clk);
        gm_code_in = gm_value;
        q_code_in  = q_value;
        for (int edge_index = 0; edge_index < 10; edge_index++) begin
            @(posedge clk);
            #1;
            if (gm_code === gm_value && q_code === q_value)
                return;
        end
        note(detail, $sformatf("codes did not settle to %0d/%0d", gm_value, q_value));
    endtask

    task automatic restart(input logic range_value);
        en       = 1'b0;
        rst_n    = 1'b1;
        range_5m = range_value;
        repeat (6) @(posedge clk);
    endtask

    task automatic check_cleared(input string when, input logic [4:0] gm_value,
                                 input logic [4:0] q_value, input logic bank_value,
                                 inout string detail);
        if (outputs_unknown())
            note(detail, {"unknown output ", when});
        else if (reg_en !== 1'b0 || int_rst !== 1'b1 || int_rst_n !== 1'b0 || ready !== 1'b0)
            note(detail, $sformatf("sequencer not cleared %s (reg_en %b int_rst %b int_rst_n %b ready %b)",
                                   when, reg_en, int_rst, int_rst_n, ready));
        else if (gm_code !== gm_value || q_code !== q_value || bank_en !== bank_value)
            note(detail, $sformatf("codes %0d/%0d bank_en %b %s, expected %0d/%0d %b",
                                   gm_code, q_code, bank_en, when, gm_value, q_value, bank_value));
    endtask

    // reset
    task automatic case_reset();
        string detail = "";

        rst_n      = 1'b0;
        en         = 1'b0;
        range_5m   = 1'b1;
        gm_code_in = 5'd21;
        q_code_in  = 5'd10;
        repeat (3) @(posedge clk);
        #1;
        check_cleared("in reset", 5'd0, 5'd0, 1'b0, detail);

        @(negedge clk);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        check_cleared("after reset", 5'd21, 5'd10, 1'b1, detail);
        report("reset", detail);
    endtask

    // enable sequence, 10 MHz range
    task automatic case_sequence_10m();
        int    reg_en_edge, release_edge, ready_edge;
        real   ready_delay;
        string detail;

        restart(1'b0);
        settle_codes(5'd17, 5'd19, detail);
        measure_sequence(reg_en_edge, release_edge, ready_edge, ready_delay, detail);

        if (reg_en_edge != 2)
            note(detail, $sformatf("reg_en at edge %0d after en, expected 2", reg_en_edge));
        report("sequence_10m", detail);

        report("int_rst_release_24", release_edge - reg_en_edge == 24 ? "" :
               $sformatf("int_rst fell at cycle %0d", release_edge - reg_en_edge));
        report("ready_56", ready_edge - reg_en_edge == 56 ? "" :
               $sformatf("ready rose at cycle %0d", ready_edge - reg_en_edge));
        report("ready_within_2us", ready_edge > 0 && ready_delay <= 2000.0 ? "" :
               $sformatf("ready %0.2f ns after en", ready_delay));
    endtask

    // enable sequence, 5 MHz range
    task automatic case_sequence_5m();
        int    reg_en_edge, release_edge, ready_edge;
        real   ready_delay;
        string detail;

        restart(1'b1);
        settle_codes(5'd17, 5'd19, detail);
        if (bank_en !== 1'b1)
            note(detail, "bank_en does not follow range_5m");
        measure_sequence(reg_en_edge, release_edge, ready_edge, ready_delay, detail);

        if (release_edge - reg_en_edge != 24)
            note(detail, $sformatf("int_rst fell at cycle %0d", release_edge - reg_en_edge));
        if (ready_edge - reg_en_edge != 88)
            note(detail, $sformatf("ready rose at cycle %0d, expected 88", ready_edge - reg_en_edge));
        report("ready_88_5m", detail);
    endtask

    // en low mid-sequence
    task automatic case_clear_en();
        int    reg_en_edge, release_edge, ready_edge;
        real   ready_delay;
        string detail;

        restart(1'b0);
        settle_codes(5'd17, 5'd19, detail);

        @(posedge clk);
        #(PERIOD / 3);
        en = 1'b1;
        repeat (42) @(posedge clk);
        if (int_rst !== 1'b0)
            note(detail, "int_rst not released before the clear");
        #7;
        en = 1'b0;
        #0.1;
        check_cleared("0.1 ns after en fell", 5'd17, 5'd19, 1'b0, detail);

        @(posedge clk);
        #1;
        check_cleared("one edge after en fell", 5'd17, 5'd19, 1'b0, detail);

        measure_sequence(reg_en_edge, release_edge, ready_edge, ready_delay, detail);
        if (release_edge - reg_en_edge != 24 || ready_edge - reg_en_edge != 56)
            note(detail, $sformatf("restart gave release at cycle %0d and ready at cycle %0d",
                                   release_edge - reg_en_edge, ready_edge - reg_en_edge));

        #5;
        en = 1'b0;
        #0.1;
        check_cleared("0.1 ns after en fell from ready", 5'd17, 5'd19, 1'b0, detail);
        report("clear_en", detail);
    endtask

    // rst_n low mid-sequence
    task automatic case_clear_rst_n();
        int    edge_index;
        int    reg_en_edge;
        int    release_edge;
        int    ready_edge;
        string detail;

        restart(1'b1);
        settle_codes(5'd17, 5'd19, detail);

        @(posedge clk);
        #(PERIOD / 3);
        en = 1'b1;
        repeat (42) @(posedge clk);
        #9;
        rst_n = 1'b0;
        #0.1;
        check_cleared("0.1 ns after rst_n fell", 5'd0, 5'd0, 1'b0, detail);

        // release rst_n with en still high
        repeat (2) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        reg_en_edge  = -1;
        release_edge = -1;
        ready_edge   = -1;
        for (edge_index = 1; edge_index <= EDGE_LIMIT && ready_edge < 0; edge_index++) begin
            @(posedge clk);
            #1;
            if (reg_en_edge < 0 && reg_en === 1'b1) begin
                reg_en_edge = edge_index;
                if (gm_code !== 5'd17 || q_code !== 5'd19 || bank_en !== 1'b1)
                    note(detail, $sformatf("codes %0d/%0d bank_en %b at cycle 0", gm_code, q_code, bank_en));
            end
            if (release_edge < 0 && int_rst === 1'b0)
                release_edge = edge_index;
            if (ready_edge < 0 && ready === 1'b1)
                ready_edge = edge_index;
        end
        if (reg_en_edge < 0 || release_edge - reg_en_edge != 24 || ready_edge - reg_en_edge != 88)
            note(detail, $sformatf("after rst_n release reg_en at edge %0d, release at cycle %0d, ready at cycle %0d",
                                   reg_en_edge, release_edge - reg_en_edge, ready_edge - reg_en_edge));
        report("clear_rst_n", detail);
    endtask

    // rst_n and en released together, 10 MHz range
    task automatic case_release_together();
        string detail = "";

        for (int offset = 1; offset < 32; offset += 6) begin
            int  reg_en_edge  = -1;
            int  release_edge = -1;
            int  ready_edge   = -1;
            real release_time;
            real ready_delay  = -1.0;

            rst_n      = 1'b0;
            en         = 1'b0;
            range_5m   = 1'b0;
            gm_code_in = 5'd17;
            q_code_in  = 5'd19;
            repeat (3) @(posedge clk);
            #(offset * 1.0 - 0.5);
            rst_n        = 1'b1;
            en           = 1'b1;
            release_time = $realtime;

            for (int edge_index = 1; edge_index <= EDGE_LIMIT && ready_edge < 0; edge_index++) begin
                @(posedge clk);
                #1;
                if (reg_en_edge < 0 && reg_en === 1'b1) begin
                    reg_en_edge = edge_index;
                    if (gm_code !== 5'd17 || q_code !== 5'd19)
                        note(detail, $sformatf("codes %0d/%0d at cycle 0", gm_code, q_code));
                end
                if (release_edge < 0 && int_rst === 1'b0)
                    release_edge = edge_index;
                if (ready_edge < 0 && ready === 1'b1) begin
                    ready_edge  = edge_index;
                    ready_delay = $realtime - 1.0 - release_time;
                end
            end

            if (reg_en_edge < 0 || release_edge - reg_en_edge != 24 || ready_edge - reg_en_edge != 56)
                note(detail, $sformatf("offset %0d ns: reg_en at edge %0d, release at cycle %0d, ready at cycle %0d",
                                       offset, reg_en_edge, release_edge - reg_en_edge, ready_edge - reg_en_edge));
            if (ready_edge < 0 || ready_delay > 2000.0)
                note(detail, $sformatf("offset %0d ns: ready %0.2f ns after release", offset, ready_delay));
        end
        report("ready_within_2us_from_reset", detail);
    endtask

    // code bits skewed across a clock edge
    task automatic case_skew(input bit on_q, input logic [4:0] old_code, input logic [4:0] new_code);
        // Bit offsets from the swept base time, distinct and out of bit order.
        real   skew [5] = '{0.6, -0.2, 0.9, -0.7, 0.1};
        int    order [5];
        string name;
        string detail = "";
        int    steps = 0;

        if (on_q)
            name = $sformatf("skew_q_%0d_%0d", old_code, new_code);
        else
            name = $sformatf("skew_gm_%0d_%0d", old_code, new_code);

        for (int index = 0; index < 5; index++)
            order[index] = index;
        for (int first = 0; first < 4; first++)
            for (int second = first + 1; second < 5; second++)
                if (skew[order[second]] < skew[order[first]]) begin
                    int swap = order[first];
                    order[first]  = order[second];
                    order[second] = swap;
                end

        restart(1'b0);
        settle_codes(old_code, old_code, detail);
        watch_q   = on_q;
        watch_old = old_code;
        watch_new = new_code;
        violation = "";
        watching  = 1'b1;

        for (int step = 0; step < 313; step++) begin
            real base    = -PERIOD / 2 + 0.1 * step;
            real elapsed = 0.0;
            bit  reached = 1'b0;

            @(negedge clk);
            if (on_q)
                q_code_in = old_code;
            else
                gm_code_in = old_code;
            for (int edge_index = 0; edge_index < 10 && (on_q ? q_code : gm_code) !== old_code; edge_index++)
                @(posedge clk);
            if ((on_q ? q_code : gm_code) !== old_code)
                note(detail, $sformatf("did not return to %0d at base %0.2f ns", old_code, base));

            // Bits change around the edge one period after this one.
            @(posedge clk);
            for (int index = 0; index < 5; index++) begin
                real at = PERIOD + base + skew[order[index]];
                #(at - elapsed);
                elapsed = at;
                if (on_q)
                    q_code_in[order[index]] = new_code[order[index]];
                else
                    gm_code_in[order[index]] = new_code[order[index]];
            end

            for (int edge_index = 0; edge_index < 8 && !reached; edge_index++) begin
                @(posedge clk);
                #1;
                reached = (on_q ? q_code : gm_code) === new_code;
            end
            if (!reached)
                note(detail, $sformatf("did not reach %0d at base %0.2f ns", new_code, base));
            if ((on_q ? gm_code : q_code) !== old_code)
                note(detail, "the other code moved");
            steps++;
        end

        watching = 1'b0;
        if (violation != "")
            note(detail, violation);
        if (steps < 300)
            note(detail, $sformatf("only %0d offsets swept", steps));
        report(name, detail);
    endtask

    initial begin
        case_reset();
        case_sequence_10m();
        case_sequence_5m();
        case_clear_en();
        case_clear_rst_n();
        case_release_together();

        for (int target = 0; target < 2; target++) begin
            case_skew(target[0], 5'd15, 5'd16);
            case_skew(target[0], 5'd16, 5'd15);
            case_skew(target[0], 5'd0, 5'd31);
            case_skew(target[0], 5'd31, 5'd0);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
