// =============================================================================
// maglo_ctrl_reset_tb.sv    unknown outputs after reset of the logic top
// =============================================================================
`timescale 1ns / 1ps

module maglo_ctrl_reset_tb;

    localparam real PERIOD  = 100.0;
    localparam int  OUTPUTS = 16;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       uv    = 1'bx;
    logic       ov    = 1'bx;
    logic       ret   = 1'bx;
    logic       cmp   = 1'bx;
    logic [1:0] tl;
    logic       sdo;
    logic       done;
    logic       en;
    logic       hold;
    logic [7:0] rc;
    logic       ret_ack;
    logic       cmp_clk;

    int unknown  = 0;
    int checks   = 0;
    int failures = 0;

    bit held        = 1'b0;
    int clock_rises = 0;

    maglo_ctrl dut (
        .CLK     (clk),
        .RST_N   (rst_n),
        .START   (start),
        .UV      (uv),
        .OV      (ov),
        .RET     (ret),
        .CMP     (cmp),
        .TL      (tl),
        .SDO     (sdo),
        .DONE    (done),
        .EN      (en),
        .HOLD    (hold),
        .RC      (rc),
        .RET_ACK (ret_ack),
        .CMP_CLK (cmp_clk)
    );

    always #(PERIOD / 2) clk = ~clk;

    // one count for every output bit that is X or Z
    task automatic count_unknown(input string when);
        logic [OUTPUTS-1:0] outputs;
        outputs = {tl, sdo, done, en, hold, rc, ret_ack, cmp_clk};
        checks++;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("maglo_ctrl_reset_tb: %s: output bit %0d of {TL, SDO, DONE, EN, HOLD, RC, RET_ACK, CMP_CLK} is %b, at %0t",
                         when, OUTPUTS - 1 - bit_index, outputs[bit_index], $time);
            end
        end
    endtask

    // comparator clock, low without an edge while held
    always @(cmp_clk) begin
        if (cmp_clk === 1'b1) clock_rises++;
        if (held) begin
            failures++;
            $display("maglo_ctrl_reset_tb: CMP_CLK went to %b while held, at %0t", cmp_clk, $time);
        end
    end

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (held && cmp_clk !== 1'b0) begin
            failures++;
            $display("maglo_ctrl_reset_tb: CMP_CLK %b while held, at %0t", cmp_clk, $time);
        end
    end

    task automatic check_running(input string when);
        if (clock_rises == 0) begin
            failures++;
            $display("maglo_ctrl_reset_tb: %s: CMP_CLK did not run, at %0t", when, $time);
        end
    endtask

    task automatic watch(input string when, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            count_unknown(when);
        end
    endtask

    // CMP alternating every other cycle after a run high, so the code settles
    // and RETAIN is reached without a rail
    task automatic settle_code(input string when);
        cmp = 1'b1;
        watch(when, 20);
        for (int cycle = 0; cycle < 40; cycle++) begin
            cmp = cycle[1];
            watch(when, 1);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // power-up, every input unknown until reset is asserted
        #20 rst_n = 1'b0;
        #1 count_unknown("power-up, before the first clock");
        held = 1'b1;
        watch("power-up, reset held", 4);
        start = 1'b0;
        uv    = 1'b0;
        ov    = 1'b0;
        ret   = 1'b0;
        cmp   = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        watch("power-up, after release", 10);

        // RET high from release, through ENTER into RETAIN
        held = 1'b0;
        ret  = 1'b1;
        watch("power-up, waiting for retention", 210);
        settle_code("ENTER");
        check_running("ENTER");
        if (ret_ack !== 1'b1) begin
            failures++;
            $display("maglo_ctrl_reset_tb: RETAIN not reached, at %0t", $time);
        end

        // reset in RETAIN, inputs unknown while it is held
        #30 rst_n = 1'b0;
        #1 count_unknown("RETAIN, at assertion");
        held = 1'b1;
        ret   = 1'bx;
        cmp   = 1'bx;
        start = 1'bx;
        watch("RETAIN, reset held", 3);
        ret   = 1'b0;
        cmp   = 1'b1;
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        watch("RETAIN, after release", 10);

        // reset during a test step
        start = 1'b1;
        watch("test", 4);
        start = 1'b0;
        watch("test", 60);
        uv = 1'b1;
        #30 rst_n = 1'b0;
        #1 count_unknown("test, at assertion");
        watch("test, reset held", 3);
        rst_n = 1'b1;
        uv    = 1'b0;
        watch("test, after release", 10);

        // a whole test and a whole retention after it
        start = 1'b1;
        watch("sequence after reset", 4);
        start = 1'b0;
        watch("sequence after reset", 400);
        held        = 1'b0;
        clock_rises = 0;
        ret         = 1'b1;
        watch("retention after reset", 10);
        settle_code("retention after reset");
        cmp = 1'b0;
        watch("retention after reset", 50);
        if (ret_ack !== 1'b1) begin
            failures++;
            $display("maglo_ctrl_reset_tb: RETAIN not reached after reset, at %0t", $time);
        end
        check_running("retention after reset");
        ret = 1'b0;
        watch("retention after reset", 400);
        if (ret_ack !== 1'b0 || rc !== 8'hFF) begin
            failures++;
            $display("maglo_ctrl_reset_tb: RET_ACK %b RC %h after retention, at %0t", ret_ack, rc, $time);
        end

        $display("maglo_ctrl_reset_tb: %0d checks of the outputs", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
