// =============================================================================
// maglo_ret.sv              Maglo retention controller
// =============================================================================
`timescale 1ns / 1ps

module maglo_ret (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RET,
    input  logic       CMP,
    input  logic       BUSY,
    output logic       ACTIVE_MODE,
    output logic       EN,
    output logic       HOLD,
    output logic [7:0] RC,
    output logic       RET_ACK,
    output logic       CMP_CLK
);

    // code law
    //   The integral steps at run lengths 2, 5, 8, 11 and 14, then at 16,
    //   18, 20 and on while the run lasts. A step every sample after 8, as
    //   first planned, locks the rail at 0.01 mA into a cycle of 230 to
    //   350 mV in the model, while a step every 3 alone falls behind the
    //   load ramp where the units are smallest (ss_hot).
    localparam int FIRST     = 2;
    localparam int NEXT      = 3;
    localparam int FAST      = 16;
    localparam int FAST_NEXT = 2;

    // modes
    localparam int RESET_WAIT = 200;
    localparam int REVERSALS  = 8;
    localparam int WAKE_TIME  = 200;
    localparam int SLOW_CODE  = 16;
    localparam int SLOW_STEP  = 16;

    localparam int RUN_MAX    = FAST + FAST_NEXT - 1;
    localparam int RUN_WIDTH  = $clog2(RUN_MAX + 1);
    localparam int TURN_WIDTH = $clog2(REVERSALS + 1);

    typedef enum logic [2:0] {
        ACTIVE,
        ENTER,
        RETAIN,
        WAKE,
        LEAVE
    } state_t;

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // RET synchroniser, and RET seen high twice in a row
    logic [1:0] ret_sync;
    logic       ret_high;
    logic [7:0] since_reset;
    logic       ret_low;
    logic       ret_seen;
    logic       ready;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            ret_sync    <= 2'b00;
            ret_high    <= 1'b0;
            since_reset <= '0;
        end else begin
            ret_sync <= {ret_sync[0], RET};
            ret_high <= ret_sync[1];
            if (since_reset != RESET_WAIT) since_reset <= since_reset + 1'b1;
        end
    end

    assign ret_low  = !ret_sync[1];
    assign ret_seen = ret_sync[1] & ret_high;
    assign ready    = (since_reset == RESET_WAIT);

    // -------------------------------------------------------------------------
    // Mode and code
    // -------------------------------------------------------------------------
    state_t                state, state_next;
    logic [7:0]            count, count_next;
    logic [7:0]            integral, integral_next;
    logic [7:0]            code, code_next;
    logic [RUN_WIDTH-1:0]  run, run_next;
    logic                  last_cmp;
    logic [TURN_WIDTH-1:0] reversals, reversals_next;
    logic                  moved, moved_next;
    logic                  rising, rising_next;

    logic                  decided;
    logic                  sample;
    logic [RUN_WIDTH-1:0]  run_length;
    logic                  step;
    logic [7:0]            stepped;

    // Run of equal CMP samples. Past FAST it wraps back to FAST every
    // FAST_NEXT samples, so the counter stays small. A sample that is no
    // new decision neither steps nor counts.
    always_comb begin
        if (!decided)                run_length = run;
        else if (CMP != last_cmp)    run_length = 1;
        else if (run == RUN_MAX)     run_length = FAST;
        else                         run_length = run + 1'b1;
        if (!decided)                step = 1'b0;
        else if (run_length >= FAST) step = (run_length == FAST);
        else                         step = (run_length >= FIRST) && ((run_length - FIRST) % NEXT == 0);
    end

    assign sample = CMP & decided;

    always_comb begin
        if (!step)       stepped = integral;
        else if (sample) stepped = (integral == 8'd255) ? integral : integral + 1'b1;
        else             stepped = (integral == 8'd0)   ? integral : integral - 1'b1;
    end

    always_comb begin
        state_next     = state;
        count_next     = '0;
        integral_next  = integral;
        code_next      = code;
        run_next       = '0;
        reversals_next = reversals;
        moved_next     = moved;
        rising_next    = rising;

        case (state)
            ACTIVE: begin
                integral_next  = '0;
                code_next      = '0;
                reversals_next = '0;
                moved_next     = 1'b0;
                if (ret_seen && !BUSY && ready) state_next = ENTER;
            end

            ENTER, RETAIN, WAKE: begin
                run_next      = run_length;
                integral_next = stepped;
                code_next     = (stepped == 8'd255) ? stepped : stepped + sample;

                case (state)
                    ENTER: begin
                        // Settled once the applied code has turned 8 times,
                        // which needs the rail at the digital threshold and
                        // so the pass off. The integral alone is no measure,
                        // because at heavy load the rail settles within a
                        // period, CMP alternates and the integral stands still.
                        if (code_next != code) begin
                            moved_next  = 1'b1;
                            rising_next = (code_next > code);
                            if (moved && (code_next > code) != rising) reversals_next = reversals + 1'b1;
                        end
                        if (ret_low)                          state_next = LEAVE;
                        else if (reversals_next == REVERSALS) state_next = RETAIN;
                    end

                    RETAIN: begin
                        if (ret_low) state_next = WAKE;
                    end

                    default: begin
                        count_next = count + 1'b1;
                        if (count == WAKE_TIME - 1) state_next = LEAVE;
                    end
                endcase

                // The code drops to the integral alone as CMP is let go.
                if (state_next == LEAVE) begin
                    count_next    = '0;
                    integral_next = integral;
                    code_next     = integral;
                end
            end

            LEAVE: begin
                if (integral > SLOW_CODE) begin
                    integral_next = integral - 1'b1;
                end else if (count == SLOW_STEP - 1) begin
                    integral_next = (integral == 8'd0) ? integral : integral - 1'b1;
                end else begin
                    count_next = count + 1'b1;
                end
                code_next = integral_next;
                if (integral == 8'd0) state_next = ACTIVE;
            end

            default: begin
                state_next    = ACTIVE;
                integral_next = '0;
                code_next     = '0;
            end
        endcase
    end

    // CMP is registered on the rising edge. The comparator decides on the
    // falling edge and holds CMP until the next one, so the sample is taken
    // half a period after the decision and the code moves at once.
    // Each time ENTER is entered one sample is ignored, the one on the edge
    // after the entry edge. The comparator's clock first rises on that edge
    // and decides half a period later, so CMP still holds the decision from
    // before the clock stopped, or the latch's power-up state.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state     <= ACTIVE;
            count     <= '0;
            integral  <= '0;
            code      <= '0;
            run       <= '0;
            last_cmp  <= 1'b0;
            reversals <= '0;
            moved     <= 1'b0;
            rising    <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            integral  <= integral_next;
            code      <= code_next;
            run       <= run_next;
            last_cmp  <= CMP;
            reversals <= reversals_next;
            moved     <= moved_next;
            rising    <= rising_next;
        end
    end

    // outputs, registered from the next mode
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            ACTIVE_MODE <= 1'b1;
            EN          <= 1'b1;
            HOLD        <= 1'b0;
            RC          <= 8'hFF;
            RET_ACK     <= 1'b0;
        end else begin
            ACTIVE_MODE <= (state_next == ACTIVE);
            EN          <= (state_next != RETAIN);
            HOLD        <= (state_next == RETAIN) || (state_next == WAKE);
            RC          <= ~code_next;
            RET_ACK     <= (state_next == RETAIN);
        end
    end

    // -------------------------------------------------------------------------
    // Comparator clock
    // -------------------------------------------------------------------------
    // Held low in ACTIVE, LEAVE and reset. The enable follows the state on
    // the falling edge, so the first sample phase starts one edge after the
    // edge that enters ENTER and the last one on the edge that enters LEAVE.
    // Reset clears it at once and can end a sample phase early, which only
    // cuts short a sample that the next ENTER ignores.
    logic clock_run;

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) clock_run <= 1'b0;
        else          clock_run <= (state == ENTER) || (state == RETAIN) || (state == WAKE);
    end

    // The enable changes only while CLK is low, so the AND makes no runt pulse.
    assign CMP_CLK = CLK & clock_run;

    // CMP is a new decision if the clock ran through the cycle now ending
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) decided <= 1'b0;
        else          decided <= clock_run;
    end

endmodule
