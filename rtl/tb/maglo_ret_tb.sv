// =============================================================================
// maglo_ret_tb.sv           self-checking bench of the retention controller
// =============================================================================
`timescale 1ns / 1ps

module maglo_ret_tb;

    localparam real PERIOD  = 100.0;
    localparam real SUBSTEP = 5.0;

    // rail
    localparam real TARGET    = 0.85;
    localparam real SUPPLY    = 1.2;
    localparam real CAPACITOR = 100e-12;
    localparam real DIVIDER   = 85e3;
    localparam real LOOP_TIME = 80e-9;
    localparam real PASS_MAX  = 21e-3;
    localparam real PRESET    = 5e-6;
    localparam real ABOVE     = 1.015;
    localparam real BELOW     = 0.985;

    // ret_pass unit at VOUT on target, slow and fast corners
    localparam real SLOW_UNIT = 2.8e-6;
    localparam real FAST_UNIT = 6.5e-6;

    // loads
    localparam real LIGHT = 0.01e-3;
    localparam real HEAVY = 0.5e-3;

    // limits
    localparam real BAND     = 0.05;
    localparam real SETTLED  = 0.015;
    localparam real RIPPLE   = 25e-3;
    localparam real PASS_OFF = 1e-6;

    // controller timing, in clock edges
    localparam int ENTRY_EDGES = 6;
    localparam int RESET_ENTRY = 205;
    localparam int LOW_EDGES   = 3;
    localparam int WAKE_EDGES  = 200;
    localparam int SLOW_CODE   = 16;
    localparam int SLOW_STEP   = 16;
    localparam int REVERSALS   = 8;
    localparam int ENTER_LIMIT = 1500;
    localparam int LEAVE_LIMIT = 600;
    localparam int AFTER_EDGES = 200;
    localparam int HOLD_EDGES  = 300;
    localparam int STUCK_EDGES = 2000;

    localparam int MESSAGES = 60;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       uv    = 1'b0;
    logic       ov    = 1'b0;
    logic       ret   = 1'b0;
    logic       cmp;
    logic [1:0] tl;
    logic       sdo;
    logic       done;
    logic       en;
    logic       hold;
    logic [7:0] rc;
    logic       ret_ack;
    logic       cmp_clk;

    int failures = 0;
    int unknown  = 0;
    int cases    = 0;
    int printed  = 0;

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

    task automatic fail(input string name, input string message);
        failures++;
        if (printed < MESSAGES)
            $display("maglo_ret_tb: %s: %s, at %0t", name, message, $time);
        else if (printed == MESSAGES)
            $display("maglo_ret_tb: further failures are counted but not printed");
        printed++;
    endtask

    // -------------------------------------------------------------------------
    // Rail
    // -------------------------------------------------------------------------
    // The analog loop supplies what the rail needs to return to its target
    // within LOOP_TIME, never less than zero because the pass only sources.
    // HOLD leaves the pass at the preset, and EN low turns it off. ret_pass
    // units are in triode, so their current falls with the drop across them.
    // The steps fall between clock edges to keep their order fixed.
    real vout      = TARGET;
    real load      = LIGHT;
    real unit      = SLOW_UNIT;
    real threshold = TARGET * ABOVE;
    real analog    = 0.0;
    real low_mark  = TARGET;
    real high_mark = TARGET;

    task automatic rail_step();
        real code;
        real retained;
        real demand;
        code     = $isunknown(rc) ? 0.0 : 255 - rc;
        retained = (vout < SUPPLY) ? code * unit * (SUPPLY - vout) / (SUPPLY - TARGET) : 0.0;
        demand   = load + vout / DIVIDER;
        if (en !== 1'b1)       analog = 0.0;
        else if (hold === 1'b1) analog = PRESET;
        else begin
            analog = demand - retained + CAPACITOR * (TARGET - vout) / LOOP_TIME;
            if (analog < 0.0)      analog = 0.0;
            if (analog > PASS_MAX) analog = PASS_MAX;
        end
        vout = vout + (analog + retained - demand) * SUBSTEP * 1e-9 / CAPACITOR;
        if (vout < 0.0) vout = 0.0;
        if (vout < low_mark)  low_mark  = vout;
        if (vout > high_mark) high_mark = vout;
    endtask

    initial begin
        #(SUBSTEP / 2);
        forever begin
            rail_step();
            #(SUBSTEP);
        end
    end

    task automatic clear_marks();
        low_mark  = vout;
        high_mark = vout;
    endtask

    task automatic check_band(input string name, input real width);
        if (low_mark < TARGET * (1.0 - width) || high_mark > TARGET * (1.0 + width))
            fail(name, $sformatf("rail from %.4f to %.4f V, outside %.4f to %.4f V", low_mark, high_mark,
                                 TARGET * (1.0 - width), TARGET * (1.0 + width)));
    endtask

    // comparator, decided on the falling edge of its clock and held until
    // the next decision
    logic cmp_rail   = 1'b1;
    logic cmp_forced = 1'b0;
    logic cmp_value  = 1'b0;

    always @(negedge cmp_clk) cmp_rail <= (vout < threshold);

    assign cmp = cmp_forced ? cmp_value : cmp_rail;

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------
    // Outputs are read 1 ns after each rising edge. The outputs show ACTIVE,
    // ENTER and LEAVE as mode A, RETAIN as R and WAKE as W.
    localparam logic [2:0] MODE_A = 3'b100;
    localparam logic [2:0] MODE_R = 3'b011;
    localparam logic [2:0] MODE_W = 3'b110;

    event       sampled;
    int         edges        = 0;
    logic [2:0] mode;
    logic [2:0] last_mode    = MODE_A;
    logic [7:0] code         = 8'd0;
    logic [7:0] last_code    = 8'd0;
    logic [7:0] prior_code   = 8'd0;
    bit         no_test      = 1'b0;
    bit         idle         = 1'b0;
    bit         counting     = 1'b0;
    int         reversals    = 0;
    bit         moved        = 1'b0;
    bit         rising       = 1'b0;
    real        handover     = 0.0;
    bit         monitoring   = 1'b0;

    // comparator clock
    //   clocked is the bench's own view of the loop, set on the edge that
    //   leaves ACTIVE and cleared on the edge that enters LEAVE. The clock
    //   follows that view one cycle late. A cycle that runs must carry
    //   exactly one fall and read high in the middle of its high phase.
    //   Every other cycle must read low without an edge, and every low phase
    //   must read low. Reset is asserted only while CLK is high, where it may
    //   end a high phase early.
    typedef enum {ENTER_RUNS, RETAIN_RUNS, WAKE_RUNS, ACTIVE_HELD, LEAVE_HELD, RESET_HELD} clock_case_t;

    bit          clocked       = 1'b0;
    bit          cycle_runs    = 1'b0;
    clock_case_t cycle_case    = ACTIVE_HELD;
    clock_case_t next_case     = ACTIVE_HELD;
    int          clock_cycles [6];
    int          cmp_clk_falls = 0;
    int          falls_seen    = 0;
    realtime     cmp_clk_edge  = 0.0;
    realtime     reset_edge    = -1.0;

    // code law, with FIRST, NEXT, FAST and FAST_NEXT as the controller holds
    // them, and the run counted without bound
    //   A sample after a cycle without a fall is no new decision. It must
    //   leave the code alone and is not counted in the run.
    bit         was_active   = 1'b1;
    bit         law          = 1'b0;
    int         law_integral = 0;
    int         law_run      = 0;
    logic       law_last     = 1'b0;
    int         entries      = 0;
    int         ignored      = 0;

    task automatic check_law(input bit decision);
        int   expected;
        bit   step;
        logic sample;
        step   = 1'b0;
        sample = cmp & decision;
        if (decision) begin
            law_run  = (cmp != law_last) ? 1 : law_run + 1;
            law_last = cmp;
            if (law_run >= dut.retention.FAST)
                step = ((law_run - dut.retention.FAST) % dut.retention.FAST_NEXT == 0);
            else
                step = (law_run >= dut.retention.FIRST) &&
                       ((law_run - dut.retention.FIRST) % dut.retention.NEXT == 0);
        end else begin
            ignored++;
        end
        if (step && cmp && law_integral < 255) law_integral++;
        if (step && !cmp && law_integral > 0)  law_integral--;
        expected = (law_integral + sample > 255) ? 255 : law_integral + sample;
        if (code != expected) begin
            fail("code law", $sformatf("code %0d, expected %0d", code, expected));
            law_integral = (code > sample) ? code - sample : 0;
        end
    endtask

    always @(posedge clk) begin
        bit decision;
        #1;
        edges++;
        mode = {en, hold, ret_ack};
        code = 8'hFF ^ rc;
        if (monitoring) begin
            for (int index = 0; index < 16; index++)
                if ($isunknown({tl, sdo, done, en, hold, rc, ret_ack, cmp_clk} >> index & 16'd1)) unknown++;

            // the cycle that ends at this edge
            decision = (cmp_clk_falls != falls_seen);
            if (cmp_clk_falls - falls_seen != (cycle_runs ? 1 : 0))
                fail("comparator clock", $sformatf("%0d falls in a cycle of %s", cmp_clk_falls - falls_seen,
                                                   cycle_case.name()));
            clock_cycles[cycle_case]++;

            if (!rst_n) begin
                if (mode !== MODE_A || rc !== 8'hFF || tl !== 2'd0)
                    fail("reset", $sformatf("EN %b HOLD %b RET_ACK %b RC %h TL %b while RST_N is low", en, hold, ret_ack, rc, tl));
                last_mode  = MODE_A;
                prior_code = last_code;
                last_code  = 8'd0;
                law        = 1'b0;
                clocked    = 1'b0;
                was_active = 1'b1;
            end else if (!$isunknown({mode, rc})) begin
                if (mode != MODE_A && mode != MODE_R && mode != MODE_W)
                    fail("monitor", $sformatf("EN %b HOLD %b RET_ACK %b is no mode", en, hold, ret_ack));
                else if ((last_mode == MODE_A && mode == MODE_W) || (last_mode == MODE_R && mode == MODE_A)
                         || (last_mode == MODE_W && mode == MODE_R))
                    fail("monitor", $sformatf("outputs go from mode %b to %b", last_mode, mode));

                if (int'(code) > int'(last_code) + 1 || int'(code) + 1 < int'(last_code))
                    fail("monitor", $sformatf("code jumps from %0d to %0d", last_code, code));

                if (tl != 2'd0 && (mode != MODE_A || code != 8'd0))
                    fail("monitor", $sformatf("test step %b runs with EN %b HOLD %b RC %h", tl, en, hold, rc));

                if (no_test && tl != 2'd0)
                    fail("monitor", $sformatf("test step %b after START outside ACTIVE", tl));

                if (idle && (mode != MODE_A || code != 8'd0))
                    fail("active", $sformatf("EN %b HOLD %b RC %h in ACTIVE", en, hold, rc));

                // reversals of the applied code, from the bench's side
                if (counting && code != last_code) begin
                    if (moved && (code > last_code) != rising) reversals++;
                    moved  = 1'b1;
                    rising = (code > last_code);
                end

                if (last_mode != MODE_R && mode == MODE_R) handover = analog;

                // from the first edge after ACTIVE until LEAVE
                if (last_mode == MODE_W && mode == MODE_A) begin
                    law     = 1'b0;
                    clocked = 1'b0;
                end
                if (law) check_law(decision);
                if (was_active && !dut.retention.ACTIVE_MODE) begin
                    entries++;
                    law          = 1'b1;
                    clocked      = 1'b1;
                    law_integral = 0;
                    law_run      = 0;
                    law_last     = cmp;
                end
                was_active = dut.retention.ACTIVE_MODE;

                last_mode  = mode;
                prior_code = last_code;
                last_code  = code;
            end

            // the cycle that starts at this edge, and the next one
            if (rst_n) cycle_case = next_case;
            else       cycle_case = RESET_HELD;
            if (!rst_n)                         next_case = ACTIVE_HELD;
            else if (dut.retention.ACTIVE_MODE) next_case = ACTIVE_HELD;
            else if (mode == MODE_R)            next_case = RETAIN_RUNS;
            else if (mode == MODE_W)            next_case = WAKE_RUNS;
            else if (clocked)                   next_case = ENTER_RUNS;
            else                                next_case = LEAVE_HELD;
            cycle_runs = (cycle_case == ENTER_RUNS) || (cycle_case == RETAIN_RUNS) || (cycle_case == WAKE_RUNS);
            falls_seen = cmp_clk_falls;
        end
        ->sampled;
    end

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (monitoring && cmp_clk !== ((cycle_runs && rst_n) ? 1'b1 : 1'b0))
            fail("comparator clock", $sformatf("CMP_CLK %b in the high phase of a cycle of %s", cmp_clk,
                                               cycle_case.name()));
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (monitoring && cmp_clk !== 1'b0)
            fail("comparator clock", $sformatf("CMP_CLK %b in the low phase of a cycle of %s", cmp_clk,
                                               cycle_case.name()));
    end

    always @(negedge rst_n) reset_edge = $realtime;

    // every phase at least half a period long, but for a fall as reset is
    // asserted
    always @(cmp_clk) begin
        if (monitoring && $realtime - cmp_clk_edge < PERIOD / 2 && !(cmp_clk === 1'b0 && $realtime == reset_edge))
            fail("comparator clock", $sformatf("phase of %.1f ns", $realtime - cmp_clk_edge));
        cmp_clk_edge = $realtime;
        if (monitoring && cmp_clk === 1'b0) cmp_clk_falls++;
    end

    task automatic samples(input int count);
        repeat (count) @(sampled);
    endtask

    // -------------------------------------------------------------------------
    // Steps of a case
    // -------------------------------------------------------------------------
    task automatic settle_active(input int count);
        idle = 1'b1;
        samples(count);
    endtask

    // RET raised, first code step ENTRY_EDGES later
    task automatic raise_ret(input string name, input bit check_entry);
        int count;
        @(negedge clk);
        idle      = 1'b0;
        ret       = 1'b1;
        counting  = 1'b1;
        reversals = 0;
        moved     = 1'b0;
        count     = 0;
        if (!check_entry) return;
        while (code == 8'd0 && count <= ENTRY_EDGES + 2) begin
            @(sampled);
            count++;
        end
        if (count != ENTRY_EDGES)
            fail(name, $sformatf("code first moved %0d edges after RET, expected %0d", count, ENTRY_EDGES));
    endtask

    // ENTER until RET_ACK, held to the reversal count and the hand-over
    task automatic await_retain(input string name);
        int count;
        count = 0;
        while (ret_ack !== 1'b1 && count < ENTER_LIMIT) begin
            @(sampled);
            count++;
            if (ret_ack !== 1'b1 && (en !== 1'b1 || hold !== 1'b0))
                fail(name, $sformatf("EN %b HOLD %b in ENTER", en, hold));
        end
        counting = 1'b0;
        if (ret_ack !== 1'b1) begin
            fail(name, $sformatf("RET_ACK still low %0d edges after ENTER", ENTER_LIMIT));
            return;
        end
        if (reversals != REVERSALS)
            fail(name, $sformatf("RETAIN after %0d reversals of the code, expected %0d", reversals, REVERSALS));
        if (handover > PASS_OFF)
            fail(name, $sformatf("pass still carried %.2f uA at the hand-over", handover * 1e6));
        $display("maglo_ret_tb: %s: RETAIN after %0d edges, code %0d", name, count, code);
    endtask

    // RETAIN held, band and ripple over the last 10 us
    task automatic hold_retain(input string name, input int count);
        samples(count - 100);
        clear_marks();
        samples(100);
        if (mode != MODE_R) fail(name, $sformatf("EN %b HOLD %b RET_ACK %b in RETAIN", en, hold, ret_ack));
        check_band({name, ", RETAIN"}, BAND);
        if (high_mark - low_mark > RIPPLE)
            fail(name, $sformatf("ripple %.1f mV in RETAIN", (high_mark - low_mark) * 1e3));
        $display("maglo_ret_tb: %s: RETAIN from %.4f to %.4f V", name, low_mark, high_mark);
    endtask

    // RET dropped, RETAIN or ENTER left LOW_EDGES later
    task automatic drop_ret(input string name, input logic [2:0] previous);
        @(negedge clk);
        ret = 1'b0;
        repeat (LOW_EDGES - 1) begin
            @(sampled);
            if (mode != previous) fail(name, $sformatf("mode %b before RET low was seen", mode));
        end
        if (previous == MODE_A) begin
            law     = 1'b0;
            clocked = 1'b0;
        end
        @(sampled);
        counting = 1'b0;
    endtask

    // WAKE lasts exactly WAKE_EDGES edges
    task automatic check_wake(input string name);
        int count;
        count = 0;
        while (mode == MODE_W && count <= WAKE_EDGES) begin
            @(sampled);
            count++;
        end
        if (count != WAKE_EDGES) fail(name, $sformatf("WAKE lasted %0d edges, expected %0d", count, WAKE_EDGES));
    endtask

    // LEAVE steps, one an edge above SLOW_CODE and one every SLOW_STEP edges
    // at or below, down to zero
    task automatic check_leave(input string name);
        logic [7:0] previous;
        int         since;
        int         count;
        if (code > prior_code || int'(code) + 1 < int'(prior_code))
            fail(name, $sformatf("LEAVE starts at code %0d from %0d", code, prior_code));
        since = 0;
        count = 0;
        while (code != 8'd0 && count < LEAVE_LIMIT) begin
            previous = code;
            @(sampled);
            count++;
            since++;
            if (mode != MODE_A) fail(name, $sformatf("EN %b HOLD %b RET_ACK %b in LEAVE", en, hold, ret_ack));
            if (previous > SLOW_CODE) begin
                if (code != previous - 8'd1)
                    fail(name, $sformatf("LEAVE went from %0d to %0d in one edge", previous, code));
            end else if (since < SLOW_STEP) begin
                if (code != previous) fail(name, $sformatf("LEAVE left %0d after %0d edges", previous, since));
            end else begin
                if (code != previous - 8'd1)
                    fail(name, $sformatf("LEAVE held %0d for more than %0d edges", previous, SLOW_STEP));
            end
            if (code != previous) since = 0;
        end
        if (code != 8'd0) fail(name, $sformatf("code %0d after %0d edges of LEAVE", code, LEAVE_LIMIT));
    endtask

    // ACTIVE again, rail back on its target within 20 us
    task automatic check_after(input string name);
        settle_active(AFTER_EDGES);
        if (vout < TARGET * (1.0 - SETTLED) || vout > TARGET * (1.0 + SETTLED))
            fail(name, $sformatf("rail %.4f V %0d edges after LEAVE", vout, AFTER_EDGES));
    endtask

    task automatic set_rail(input real new_load, input real new_unit, input real ratio);
        load      = new_load;
        unit      = new_unit;
        threshold = TARGET * ratio;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // whole retention, entry to ACTIVE
    task automatic retention(input string name, input real new_load, input real new_unit);
        cases++;
        set_rail(new_load, new_unit, ABOVE);
        settle_active(200);
        clear_marks();
        raise_ret(name, 1);
        await_retain(name);
        check_band({name, ", ENTER"}, BAND);
        hold_retain(name, HOLD_EDGES);
        clear_marks();
        drop_ret(name, MODE_R);
        if (mode != MODE_W) fail(name, $sformatf("mode %b after RET low, expected WAKE", mode));
        check_wake(name);
        check_leave(name);
        check_after(name);
        check_band({name, ", WAKE to ACTIVE"}, BAND);
    endtask

    // the load ramps from 0.01 to 0.5 mA in 50 us in RETAIN
    task automatic ramp(input string name, input real new_unit);
        cases++;
        set_rail(LIGHT, new_unit, ABOVE);
        settle_active(200);
        raise_ret(name, 1);
        await_retain(name);
        samples(100);
        clear_marks();
        for (int step = 1; step <= 500; step++) begin
            @(negedge clk);
            load = LIGHT + (HEAVY - LIGHT) * step / 500.0;
        end
        samples(100);
        check_band({name, ", ramp"}, BAND);
        if (mode != MODE_R) fail(name, "RETAIN lost during the ramp");
        $display("maglo_ret_tb: %s: ramp from %.4f to %.4f V", name, low_mark, high_mark);
        drop_ret(name, MODE_R);
        check_wake(name);
        check_leave(name);
        check_after(name);
    endtask

    // ENTER that cannot settle holds the analog mode until RET falls
    task automatic never_settles(input string name, input real new_load, input real new_unit, input real ratio);
        cases++;
        set_rail(new_load, new_unit, ratio);
        settle_active(200);
        clear_marks();
        raise_ret(name, 0);
        repeat (STUCK_EDGES) begin
            @(sampled);
            if (mode != MODE_A) fail(name, $sformatf("EN %b HOLD %b RET_ACK %b in ENTER", en, hold, ret_ack));
        end
        check_band(name, SETTLED);
        $display("maglo_ret_tb: %s: code %0d after %0d edges, rail from %.4f to %.4f V",
                 name, code, STUCK_EDGES, low_mark, high_mark);
        drop_ret(name, MODE_A);
        check_leave(name);
        check_after(name);
        check_band(name, SETTLED);
    endtask

    // RET low in ENTER leads straight to LEAVE
    task automatic drop_in_enter(input string name);
        cases++;
        set_rail(HEAVY, SLOW_UNIT, ABOVE);
        settle_active(200);
        clear_marks();
        raise_ret(name, 1);
        samples(200);
        if (ret_ack !== 1'b0 || code == 8'd0) fail(name, $sformatf("not in ENTER, RET_ACK %b code %0d", ret_ack, code));
        drop_ret(name, MODE_A);
        check_leave(name);
        check_after(name);
        check_band(name, BAND);
        if (ret_ack !== 1'b0) fail(name, "RET_ACK rose");
    endtask

    // first samples in ENTER, the latch preset against the rail in ACTIVE
    //   The edge that leaves ACTIVE and the next one must keep the code at
    //   zero whatever the latch holds, and the edge after them must apply
    //   the first new decision.
    task automatic first_sample(input string name, input logic stale);
        int count;
        cases++;
        set_rail(LIGHT, SLOW_UNIT, stale ? BELOW : ABOVE);
        settle_active(200);
        cmp_rail = stale;
        settle_active(20);
        if (cmp !== stale) fail(name, "the comparator decided in ACTIVE");
        raise_ret(name, 0);
        count = 0;
        while (dut.retention.ACTIVE_MODE && count < 20) begin
            @(sampled);
            count++;
        end
        if (code != 8'd0 || cmp !== stale)
            fail(name, $sformatf("code %0d with CMP %b on leaving ACTIVE", code, cmp));
        @(sampled);
        if (code != 8'd0 || cmp !== stale)
            fail(name, $sformatf("code %0d with CMP %b one edge after leaving ACTIVE", code, cmp));
        @(sampled);
        if (cmp !== !stale || code != {7'd0, !stale})
            fail(name, $sformatf("first code %0d with CMP %b, expected %0d", code, cmp, !stale));
        drop_ret(name, MODE_A);
        check_leave(name);
        check_after(name);
    endtask

    // RET high again in WAKE or LEAVE cuts neither short
    task automatic again_in(input string name, input bit in_leave, input bit pulse);
        cases++;
        set_rail(LIGHT, FAST_UNIT, ABOVE);
        settle_active(200);
        clear_marks();
        raise_ret(name, 1);
        await_retain(name);
        hold_retain(name, 200);
        drop_ret(name, MODE_R);

        if (!in_leave) begin
            fork
                check_wake(name);
                begin
                    samples(50);
                    @(negedge clk) ret = 1'b1;
                    if (pulse) begin
                        samples(20);
                        @(negedge clk) ret = 1'b0;
                    end
                end
            join
            check_leave(name);
        end else begin
            check_wake(name);
            fork
                check_leave(name);
                begin
                    samples(5);
                    @(negedge clk) ret = 1'b1;
                end
            join
        end

        if (pulse) begin
            check_after(name);
        end else begin
            // ACTIVE for one edge, then ENTER again
            counting  = 1'b1;
            reversals = 0;
            moved     = 1'b0;
            samples(3);
            if (code != 8'd0) fail(name, $sformatf("code %0d three edges after LEAVE ended", code));
            @(sampled);
            if (code == 8'd0) fail(name, "no new ENTER four edges after LEAVE ended");
            await_retain({name, ", again"});
            samples(100);
            drop_ret(name, MODE_R);
            check_wake(name);
            check_leave(name);
            check_after(name);
        end
        check_band(name, BAND);
    endtask

    // reset with RET high, then 200 cycles of ACTIVE
    typedef enum {IN_ACTIVE, IN_ENTER, IN_RETAIN, IN_WAKE, IN_LEAVE} state_t;

    task automatic reset_in(input string name, input state_t state);
        cases++;
        set_rail((state == IN_ENTER || state == IN_LEAVE) ? HEAVY : LIGHT, SLOW_UNIT, ABOVE);
        settle_active(200);
        if (state == IN_ACTIVE) begin
            @(negedge clk) ret = 1'b1;
        end else begin
            raise_ret(name, 1);
            if (state != IN_ENTER) begin
                await_retain(name);
                samples(50);
            end
            if (state == IN_WAKE || state == IN_LEAVE) drop_ret(name, MODE_R);
            if (state == IN_LEAVE) check_wake(name);
            samples(state == IN_RETAIN ? 0 : 100);
            if (mode != ((state == IN_RETAIN) ? MODE_R : (state == IN_WAKE) ? MODE_W : MODE_A) || code == 8'd0)
                fail(name, $sformatf("EN %b HOLD %b RET_ACK %b code %0d before reset", en, hold, ret_ack, code));
            if (state == IN_LEAVE && code <= SLOW_CODE)
                fail(name, $sformatf("code %0d, expected LEAVE above %0d", code, SLOW_CODE));
        end

        @(posedge clk);
        #30 rst_n = 1'b0;
        ret = 1'b1;
        #1;
        if (rc !== 8'hFF || en !== 1'b1 || hold !== 1'b0 || ret_ack !== 1'b0)
            fail(name, $sformatf("EN %b HOLD %b RET_ACK %b RC %h at reset", en, hold, ret_ack, rc));
        samples(3);
        @(negedge clk) rst_n = 1'b1;

        idle = 1'b1;
        samples(RESET_ENTRY - 1);
        idle = 1'b0;
        @(sampled);
        if (code == 8'd0) fail(name, $sformatf("no ENTER %0d edges after reset", RESET_ENTRY));
        drop_ret(name, MODE_A);
        check_leave(name);
        check_after(name);
    endtask

    // START in RETAIN and held across the return to ACTIVE starts no test
    task automatic start_in_retain(input string name);
        logic done_before;
        int   count;
        cases++;
        set_rail(LIGHT, SLOW_UNIT, ABOVE);
        settle_active(200);
        raise_ret(name, 1);
        await_retain(name);
        done_before = done;
        no_test     = 1'b1;

        @(negedge clk) start = 1'b1;
        samples(10);
        @(negedge clk) start = 1'b0;
        samples(200);
        @(negedge clk) start = 1'b1;
        samples(100);
        drop_ret(name, MODE_R);
        check_wake(name);
        check_leave(name);
        settle_active(300);
        @(negedge clk) start = 1'b0;
        settle_active(20);
        no_test = 1'b0;
        if (done !== done_before) fail(name, $sformatf("DONE went from %b to %b", done_before, done));

        // START once more, now in ACTIVE
        @(negedge clk) start = 1'b1;
        count = 0;
        while (tl == 2'd0 && count < 20) begin
            @(sampled);
            count++;
        end
        @(negedge clk) start = 1'b0;
        if (tl != 2'd1) fail(name, $sformatf("TL %b %0d edges after START in ACTIVE", tl, count));
        await_done(name);
    endtask

    task automatic await_done(input string name);
        int count;
        count = 0;
        while (done !== 1'b1 && count < 500) begin
            @(sampled);
            count++;
        end
        if (done !== 1'b1) fail(name, "DONE did not rise");
    endtask

    // RET and a START pulse of width cycles, START offset edges after RET.
    // Either the test runs and retention follows DONE, or retention wins and
    // START is lost. The monitor holds the two apart.
    task automatic ret_and_start(input string name, input int offset, input int width);
        int count;
        bit tested;
        cases++;
        set_rail(LIGHT, SLOW_UNIT, ABOVE);
        settle_active(200);
        idle = 1'b0;
        fork
            begin
                if (offset < 0) repeat (-offset) @(negedge clk);
                @(negedge clk);
                ret       = 1'b1;
                counting  = 1'b1;
                reversals = 0;
                moved     = 1'b0;
            end
            begin
                if (offset > 0) repeat (offset) @(negedge clk);
                @(negedge clk) start = 1'b1;
                repeat (width) @(negedge clk);
                start = 1'b0;
            end
        join

        count  = 0;
        tested = 1'b0;
        while (code == 8'd0 && count < 20) begin
            @(sampled);
            count++;
            if (tl != 2'd0) tested = 1'b1;
        end

        if (tested) begin
            if (code != 8'd0) fail(name, "ENTER while the test starts");
            idle = 1'b1;
            await_done(name);
            idle = 1'b0;
            count = 0;
            while (code == 8'd0 && count < 10) begin
                @(sampled);
                count++;
            end
            if (code == 8'd0) fail(name, "no ENTER within 10 edges of DONE");
        end else begin
            if (code == 8'd0) fail(name, "neither a test nor ENTER");
            no_test = 1'b1;
        end
        if (tested) $display("maglo_ret_tb: %s: the test first", name);
        else        $display("maglo_ret_tb: %s: retention first", name);

        await_retain(name);
        samples(50);
        drop_ret(name, MODE_R);
        check_wake(name);
        check_leave(name);
        check_after(name);
        no_test = 1'b0;
    endtask

    // ACTIVE under a busy CMP, flags, short RET pulses and a test
    task automatic quiet_active(input string name);
        logic [15:0] lfsr;
        cases++;
        lfsr = 16'hACE1;
        settle_active(10);
        cmp_forced = 1'b1;
        for (int cycle = 0; cycle < 2000; cycle++) begin
            @(negedge clk);
            lfsr      = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp_value = lfsr[0];
            uv        = lfsr[5] & lfsr[7];
            ov        = lfsr[3] & lfsr[9] & lfsr[11];
            ret       = (cycle % 50 == 25);
            start     = (cycle >= 300 && cycle < 304);
        end
        @(negedge clk);
        ret        = 1'b0;
        uv         = 1'b0;
        ov         = 1'b0;
        cmp_forced = 1'b0;
        await_done(name);
        settle_active(50);
    endtask

    // -------------------------------------------------------------------------
    // Sequence of cases
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 1, " ns", 1);

        repeat (3) @(negedge clk);
        monitoring = 1'b1;
        rst_n      = 1'b1;
        samples(210);

        retention("light, slow",       LIGHT, SLOW_UNIT);
        retention("heavy, slow",       HEAVY, SLOW_UNIT);
        retention("light, fast",       LIGHT, FAST_UNIT);
        retention("heavy, fast",       HEAVY, FAST_UNIT);
        ramp("ramp, slow", SLOW_UNIT);
        ramp("ramp, fast", FAST_UNIT);

        never_settles("threshold below target",  LIGHT,  SLOW_UNIT, BELOW);
        never_settles("load beyond code, slow",  0.8e-3, SLOW_UNIT, ABOVE);
        never_settles("load beyond code, fast",  2.0e-3, FAST_UNIT, ABOVE);

        drop_in_enter("RET low in ENTER");
        first_sample("first ENTER sample, old decision high", 1'b1);
        first_sample("first ENTER sample, old decision low",  1'b0);
        again_in("RET pulse in WAKE",    0, 1);
        again_in("RET again in WAKE",    0, 0);
        again_in("RET again in LEAVE",   1, 0);

        reset_in("reset in ACTIVE", IN_ACTIVE);
        reset_in("reset in ENTER",  IN_ENTER);
        reset_in("reset in RETAIN", IN_RETAIN);
        reset_in("reset in WAKE",   IN_WAKE);
        reset_in("reset in LEAVE",  IN_LEAVE);

        start_in_retain("START in RETAIN");
        for (int width = 1; width <= 4; width += 3)
            for (int offset = -3; offset <= 40; offset += (offset < 4) ? 1 : 36)
                ret_and_start($sformatf("RET and START of %0d cycles, %0d edges apart", width, offset), offset, width);
        quiet_active("ACTIVE under noise");

        $display("maglo_ret_tb: %0d cases, %0d edges, FIRST %0d, NEXT %0d, FAST %0d, FAST_NEXT %0d",
                 cases, edges, dut.retention.FIRST, dut.retention.NEXT, dut.retention.FAST,
                 dut.retention.FAST_NEXT);
        $display("maglo_ret_tb: %0d samples ignored in %0d entries to ENTER", ignored, entries);
        if (ignored != entries)
            fail("code law", $sformatf("%0d samples ignored in %0d entries to ENTER", ignored, entries));
        $display("maglo_ret_tb: comparator clock runs %0d cycles of ENTER, %0d of RETAIN and %0d of WAKE, held %0d of ACTIVE, %0d of LEAVE and %0d of reset",
                 clock_cycles[ENTER_RUNS], clock_cycles[RETAIN_RUNS], clock_cycles[WAKE_RUNS],
                 clock_cycles[ACTIVE_HELD], clock_cycles[LEAVE_HELD], clock_cycles[RESET_HELD]);
        for (int index = 0; index < 6; index++) begin
            clock_case_t kind;
            kind = clock_case_t'(index);
            if (clock_cycles[kind] == 0) fail("comparator clock", $sformatf("no cycle of %s", kind.name()));
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
