// =============================================================================
// maglo_seq_reset_tb.sv     unknown outputs after reset of the sequencer
// =============================================================================
`timescale 1ns / 1ps

module maglo_seq_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       uv    = 1'bx;
    logic       ov    = 1'bx;
    logic [1:0] tl;
    logic       sdo;
    logic       done;

    int unknown = 0;
    int checks  = 0;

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

    // one count for every output bit that is X or Z
    task automatic count_unknown(input string when);
        logic [3:0] outputs;
        outputs = {tl, sdo, done};
        checks++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                $display("maglo_seq_reset_tb: %s: output bit %0d of {TL, SDO, DONE} is %b, at %0t",
                         when, 3 - bit_index, outputs[bit_index], $time);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // power-up, every input unknown until reset is asserted
        #20 rst_n = 1'b0;
        #1 count_unknown("power-up, before the first clock");
        repeat (4) begin
            @(negedge clk);
            count_unknown("power-up, reset held");
        end
        start = 1'b0;
        uv    = 1'b0;
        ov    = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            count_unknown("power-up, after release");
        end

        // reset during the first step
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        repeat (60) @(negedge clk);
        uv = 1'b1;
        #30 rst_n = 1'b0;
        #1 count_unknown("mid-sequence, at assertion");
        repeat (3) begin
            @(negedge clk);
            count_unknown("mid-sequence, reset held");
        end
        rst_n = 1'b1;
        uv    = 1'b0;
        repeat (10) begin
            @(negedge clk);
            count_unknown("mid-sequence, after release");
        end

        // and a whole sequence after it
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        repeat (400) begin
            @(negedge clk);
            count_unknown("sequence after reset");
        end

        $display("maglo_seq_reset_tb: %0d checks of the outputs", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
