// =============================================================================
// maglo_ctrl.sv             Maglo logic top, sequencer and retention
// =============================================================================
`timescale 1ns / 1ps

module maglo_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       UV,
    input  logic       OV,
    input  logic       RET,
    input  logic       CMP,
    output logic [1:0] TL,
    output logic       SDO,
    output logic       DONE,
    output logic       EN,
    output logic       HOLD,
    output logic [7:0] RC,
    output logic       RET_ACK,
    output logic       CMP_CLK
);

    // START handed to the sequencer shows on TL within three cycles
    localparam int QUIET       = 4;
    localparam int QUIET_WIDTH = $clog2(QUIET + 1);

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // START gate and test guard
    // -------------------------------------------------------------------------
    // START is synchronised here and handed on only in ACTIVE, so the
    // sequencer sees exactly the request that the guard below sees. A START
    // still high when ACTIVE returns waits until it has been seen low.
    //
    // The sequencer is busy from a START that it has been handed until DONE.
    // That is read from its outputs without a look inside it: TL is non-zero
    // through the steps, DONE stays low from the first step until the bits are
    // out, and a START handed over is counted for QUIET cycles until TL shows
    // it. So no request is in flight when retention begins, and none is
    // handed over until it ends.
    logic [1:0]             start_sync;
    logic                   armed;
    logic                   start_pass;
    logic [QUIET_WIDTH-1:0] quiet;
    logic                   testing;
    logic                   busy;
    logic                   active_mode;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            armed      <= 1'b1;
            quiet      <= QUIET;
            testing    <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], START};

            if (!active_mode)        armed <= 1'b0;
            else if (!start_sync[1]) armed <= 1'b1;

            if (start_pass)          quiet <= '0;
            else if (quiet != QUIET) quiet <= quiet + 1'b1;

            if (TL != 2'd0) testing <= 1'b1;
            else if (DONE)  testing <= 1'b0;
        end
    end

    assign start_pass = start_sync[1] & armed & active_mode;
    assign busy       = start_sync[1] | (quiet != QUIET) | testing | (TL != 2'd0);

    // -------------------------------------------------------------------------
    // Sequencer and retention
    // -------------------------------------------------------------------------
    maglo_seq sequencer (
        .CLK   (CLK),
        .RST_N (RST_N),
        .START (start_pass),
        .UV    (UV),
        .OV    (OV),
        .TL    (TL),
        .SDO   (SDO),
        .DONE  (DONE)
    );

    maglo_ret retention (
        .CLK         (CLK),
        .RST_N       (RST_N),
        .RET         (RET),
        .CMP         (CMP),
        .BUSY        (busy),
        .ACTIVE_MODE (active_mode),
        .EN          (EN),
        .HOLD        (HOLD),
        .RC          (RC),
        .RET_ACK     (RET_ACK),
        .CMP_CLK     (CMP_CLK)
    );

endmodule
