// =============================================================================
// maglo_seq.sv              Maglo test-mode sequencer
// =============================================================================
`timescale 1ns / 1ps

module maglo_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       UV,
    input  logic       OV,
    output logic [1:0] TL,
    output logic       SDO,
    output logic       DONE
);

    localparam int SETTLE = 128;
    localparam int STEPS  = 3;

    typedef enum logic [1:0] {
        IDLE,
        STEP,
        SHIFT,
        FINISH
    } state_t;

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] start_sync;
    logic [1:0] uv_sync;
    logic [1:0] ov_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            uv_sync    <= 2'b00;
            ov_sync    <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], START};
            uv_sync    <= {uv_sync[0], UV};
            ov_sync    <= {ov_sync[0], OV};
        end
    end

    // sequence
    state_t                    state;
    logic [$clog2(SETTLE)-1:0] count;
    logic [STEPS-1:0]          bits;
    logic                      settled;

    assign settled = (count == SETTLE - 1);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            bits  <= '0;
            TL    <= 2'd0;
            SDO   <= 1'b0;
            DONE  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        state <= STEP;
                        count <= '0;
                        bits  <= '0;
                        TL    <= 2'd1;
                        DONE  <= 1'b0;
                    end
                end

                // The flags pulse for about 100 cycles after each load change,
                // so a step is judged only in its last settle cycle.
                STEP: begin
                    count <= count + 1'b1;
                    if (settled) begin
                        bits <= {~uv_sync[1] & ~ov_sync[1], bits[STEPS-1:1]};
                        if (TL == 2'd3) begin
                            state <= SHIFT;
                            TL    <= 2'd0;
                        end else begin
                            TL <= TL + 2'd1;
                        end
                    end
                end

                // the 0.1 mA step first, one bit a cycle
                SHIFT: begin
                    SDO   <= bits[0];
                    bits  <= {1'b0, bits[STEPS-1:1]};
                    count <= count + 1'b1;
                    if (count == STEPS - 1) state <= FINISH;
                end

                // DONE is held until the next START
                FINISH: begin
                    SDO  <= 1'b0;
                    DONE <= 1'b1;
                    if (!start_sync[1]) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
