// =============================================================================
// maglo_seq_tb.sv           self-checking bench of the sequencer
// =============================================================================
`timescale 1ns / 1ps

module maglo_seq_tb;

    localparam real PERIOD = 100.0;
    localparam int  DWELL  = 128;
    localparam int  DIP    = 100;
    localparam int  LIMIT  = 3 * DWELL + 40;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       uv;
    logic       ov;
    logic [1:0] tl;
    logic       sdo;
    logic       done;

    int failures = 0;
    int cases    = 0;

    maglo_seq dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .START (start),
        .UV    (uv),
        .OV    (ov),
        .TL    (tl),
        .SDO   (sdo),
        .DONE  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Analog side
    // -------------------------------------------------------------------------
    // UV pulses for DIP cycles after every change of TL, as the load step dips
    // VOUT. A failing step holds UV or OV for its whole dwell. The flags move
    // on the falling edge, half a cycle away from the sampling edge.
    logic [3:0] hold_uv = '0;
    logic [3:0] hold_ov = '0;
    logic [1:0] tl_seen = 2'd0;
    int         since   = DIP;

    always @(negedge clk) begin
        if (tl !== tl_seen) begin
            tl_seen = tl;
            since   = 0;
        end else if (since < DIP) begin
            since = since + 1;
        end
    end

    assign uv = (since < DIP) | hold_uv[tl_seen];
    assign ov = hold_ov[tl_seen];

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic fail(input string name, input string message);
        failures++;
        $display("maglo_seq_tb: %s: %s, at %0t", name, message, $time);
    endtask

    // One test sequence. fail_uv and fail_ov mark the failing steps by TL code
    // (bit 1 is the 0.1 mA step). hold_start keeps START high past DONE, and
    // retrigger pulses START again in the middle of the sequence.
    task automatic run_case(input string name, input logic [3:1] fail_uv, input logic [3:1] fail_ov,
                            input bit hold_start, input bit retrigger);
        logic [1:0] codes [4];
        int         times [4];
        int         changes;
        logic [1:0] last;
        logic [2:0] shifted;
        logic [2:0] expected;
        logic       done_before;
        bit         seen_low;
        bit         risen;
        int         cycle;
        int         rise;

        cases++;
        hold_uv  = {fail_uv, 1'b0};
        hold_ov  = {fail_ov, 1'b0};
        expected = {~(fail_uv[1] | fail_ov[1]), ~(fail_uv[2] | fail_ov[2]), ~(fail_uv[3] | fail_ov[3])};

        // START on a falling edge
        @(negedge clk);
        done_before = done;
        if (tl !== 2'd0) fail(name, $sformatf("TL is %b before START", tl));
        start    = 1'b1;
        last     = tl;
        shifted  = 'x;
        seen_low = 0;
        risen    = 0;
        cycle    = 0;
        changes  = 0;

        // run until DONE rises again
        while (!risen && cycle < LIMIT) begin
            @(negedge clk);
            cycle++;
            if (cycle == 4 && !hold_start) start = 1'b0;
            if (retrigger && cycle == 200) start = 1'b1;
            if (retrigger && cycle == 204) start = 1'b0;

            if (tl !== last) begin
                if (changes < 4) begin
                    codes[changes] = tl;
                    times[changes] = cycle;
                end
                changes++;
                last = tl;
                if (changes == 1 && done !== 1'b0)
                    fail(name, "DONE is still high once the first step has begun");
            end

            if (done === 1'b0) begin
                seen_low = 1;
            end else if (seen_low && done === 1'b1) begin
                risen = 1;
                rise  = cycle;
            end else if (done !== 1'b1) begin
                fail(name, $sformatf("DONE is %b", done));
            end

            if (!risen) shifted = {shifted[1:0], sdo};
            if (!risen && changes < 4 && sdo !== 1'b0)
                fail(name, $sformatf("SDO is %b while the steps run", sdo));
        end

        if (cases > 1 && done_before !== 1'b1) fail(name, "DONE was not held until START");

        if (!risen) begin
            fail(name, $sformatf("DONE did not rise within %0d cycles", LIMIT));
            return;
        end

        // TL sequence and dwell
        if (changes != 4 || codes[0] !== 2'd1 || codes[1] !== 2'd2 || codes[2] !== 2'd3 || codes[3] !== 2'd0) begin
            fail(name, $sformatf("TL changed %0d times, first codes %b %b %b %b, expected 01 10 11 00",
                                 changes, codes[0], codes[1], codes[2], codes[3]));
        end else begin
            if (times[0] > 4) fail(name, $sformatf("first step %0d cycles after START", times[0]));
            for (int step = 0; step < 3; step++)
                if (times[step + 1] - times[step] != DWELL)
                    fail(name, $sformatf("step %0d dwells %0d cycles, expected %0d", step + 1, times[step + 1] - times[step], DWELL));
            if (rise - times[3] > 8) fail(name, $sformatf("DONE %0d cycles after the load turned off", rise - times[3]));
        end

        // bits, the 0.1 mA step first
        if (shifted !== expected)
            fail(name, $sformatf("SDO bits %b, expected %b", shifted, expected));

        // DONE held, no restart while START stays high
        repeat (20) begin
            @(negedge clk);
            if (done !== 1'b1 || tl !== 2'd0 || sdo !== 1'b0)
                fail(name, $sformatf("after DONE: DONE %b, TL %b, SDO %b", done, tl, sdo));
        end
        start = 1'b0;
        repeat (10) begin
            @(negedge clk);
            if (done !== 1'b1 || tl !== 2'd0)
                fail(name, $sformatf("after START fell: DONE %b, TL %b", done, tl));
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence of cases
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 1);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // every pattern of pass and fail, UV and OV failures alternating
        run_case("all pass",        3'b000, 3'b000, 0, 0);
        run_case("0.1 mA UV",       3'b001, 3'b000, 0, 0);
        run_case("5 mA OV",         3'b000, 3'b010, 0, 0);
        run_case("10 mA UV",        3'b100, 3'b000, 0, 0);
        run_case("0.1 and 5 mA",    3'b001, 3'b010, 0, 0);
        run_case("5 and 10 mA",     3'b010, 3'b100, 0, 0);
        run_case("0.1 and 10 mA",   3'b100, 3'b001, 0, 0);
        run_case("all fail",        3'b101, 3'b010, 0, 0);
        run_case("UV and OV",       3'b010, 3'b010, 0, 0);

        // START held past DONE, and START again during a sequence
        run_case("START held",      3'b000, 3'b000, 1, 0);
        run_case("START retrigger", 3'b010, 3'b000, 0, 1);

        // reset in the middle of a sequence
        @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        repeat (150) @(negedge clk);
        #10 rst_n = 1'b0;
        #1;
        if (tl !== 2'd0 || sdo !== 1'b0 || done !== 1'b0)
            fail("reset", $sformatf("TL %b, SDO %b, DONE %b while reset is asserted", tl, sdo, done));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        if (tl !== 2'd0 || sdo !== 1'b0 || done !== 1'b0)
            fail("reset", $sformatf("TL %b, SDO %b, DONE %b after reset", tl, sdo, done));
        cases = 0;
        run_case("after reset",     3'b001, 3'b000, 0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
