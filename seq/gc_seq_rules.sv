// ----------------------------------------------------------------------------
// gc_seq_rules.sv -- cycle rules of gc_seq, checked on its ports
// ----------------------------------------------------------------------------
// Inputs are taken at each zc rise and the outputs that answer them at the
// following zc fall, when they are stable. Each rule compares the outputs
// with those seen one cycle earlier, so one wrong cycle is counted once.

module gc_seq_rules (
    input logic [4:0] sense,
    input logic [8:0] control
);

    localparam int GUARD_TURNOFFS = 20;
    localparam int GUARD_LIMIT    = 63;
    localparam int HOLD_CYCLES  = 2;
    localparam int RELAX_AFTER  = 8;
    localparam int TRIM_MIDDLE  = 32;
    localparam int ACTIVE_STEPS = 3;

    logic       ready, low, zc, done, tail;
    logic       pen, active, arm;
    logic [5:0] trim;
    assign {ready, low, zc, done, tail} = sense;
    assign {pen, active, arm, trim}     = control;

    int checks   = 0;
    int failures = 0;

    // Cases seen, so that a bench can show what it covered
    int trim_holds     = 0;
    int trim_ups       = 0;
    int trim_downs     = 0;
    int trim_floors    = 0;
    int trim_ceilings  = 0;
    int activations    = 0;
    int guard_waits    = 0;
    int guard_limits   = 0;
    int active_ceiling = 0;
    int releases       = 0;
    int relaxed_releases = 0;
    int relax_entries  = 0;
    int relax_exits    = 0;
    int resets_checked = 0;

    // ------------------------------------------------------------------------
    // Outputs and history as of the last zc fall
    // ------------------------------------------------------------------------
    logic       seen_pen, seen_active, seen_arm;
    logic [5:0] seen_trim;
    int         rises;
    int         turnoffs;
    int         low_rises;
    int         since_release;
    int         at_limit;
    bit         low_since_release;
    bit         relaxed;

    // Inputs taken at the zc rise
    bit         pending;
    logic       low_in, done_in, tail_in;

    task automatic expect_that(input bit condition, input string rule);
        checks++;
        if (!condition) begin
            failures++;
            $display("gc_seq_rules: failure at %0t: %s (sense %b, control %b)", $time, rule, sense, control);
        end
    endtask

    function automatic void clear_history();
        seen_pen          = 1'b0;
        seen_active       = 1'b0;
        seen_arm          = 1'b0;
        seen_trim         = 6'(TRIM_MIDDLE);
        rises             = 0;
        turnoffs          = 0;
        low_rises         = 0;
        since_release     = HOLD_CYCLES + 1;
        at_limit          = 0;
        low_since_release = 0;
        relaxed           = 0;
        pending           = 0;
    endfunction

    initial clear_history();

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------
    task automatic check_reset();
        resets_checked++;
        expect_that((^control) !== 1'bx, "outputs known while ready is low");
        expect_that(!pen && !active && !arm, "pen, active and arm low while ready is low");
        expect_that(trim == 6'(TRIM_MIDDLE), "trim at its middle while ready is low");
    endtask

    // A zc fall in the same step as the ready fall would race the reset,
    // and before the first ready fall the flip-flops hold no reset value
    time ready_fell;
    bit  reset_seen = 0;

    always @(negedge ready) begin
        clear_history();
        ready_fell = $time;
        reset_seen = 1;
    end

    always @(posedge ready)
        if (reset_seen)
            check_reset();

    // ------------------------------------------------------------------------
    // One loop cycle
    // ------------------------------------------------------------------------
    always @(posedge zc) begin
        if (ready) begin
            low_in  = low;
            done_in = done;
            tail_in = tail;
            rises   = rises + 1;
            pending = 1;
        end
    end

    always @(negedge zc) begin
        if (!ready && reset_seen && $time != ready_fell)
            check_reset();
        else if (pending) begin
            pending = 0;
            check_cycle();
        end
    end

    task automatic check_cycle();
        int   expected;
        int   stepped;
        int   holds_needed;
        bit   activating;
        bit   may_release;

        expect_that((^{control, low_in, done_in, tail_in}) !== 1'bx, "inputs and outputs known");
        expect_that(pen, "pen set from the first zc rise after ready");

        // Guarded start
        activating = !seen_active && !low_in && (turnoffs >= GUARD_TURNOFFS || low_rises >= GUARD_LIMIT);
        if (seen_active)
            expect_that(active, "active holds until ready falls");
        else if (turnoffs < GUARD_TURNOFFS && low_rises < GUARD_LIMIT) begin
            expect_that(!active, "active only after 20 guarded turn-offs or 63 rises with low set");
            if (!low_in)
                guard_waits++;
        end
        else if (low_in)
            expect_that(!active, "active only at a rise with low clear");
        else begin
            expect_that(active, "active at the first rise with low clear after the guard");
            if (turnoffs < GUARD_TURNOFFS)
                guard_limits++;
        end

        // Spacing
        holds_needed = relaxed ? 1 : HOLD_CYCLES;
        may_release  = seen_active && low_in && since_release > holds_needed;
        if (!seen_active)
            expect_that(!arm, "no release while guarded");
        else if (!low_in)
            expect_that(!arm, "arm only with low sampled at the rise");
        else if (since_release <= holds_needed)
            expect_that(!arm, relaxed ? "a hold cycle between releases in the relaxed spacing"
                                      : "two hold cycles between releases");
        else
            expect_that(arm, "release at the first allowed rise while low");
        expect_that(!(arm && seen_arm), "never two releases in a row");

        if (arm && may_release) begin
            releases++;
            if (relaxed)
                relaxed_releases++;
        end

        // Trim step, then the steps added at active
        stepped = seen_trim;
        if (done_in)
            stepped = tail_in ? (seen_trim > 0 ? seen_trim - 1 : 0) : (seen_trim < 63 ? seen_trim + 1 : 63);
        expected = stepped;
        if (activating && active)
            expected = (stepped + ACTIVE_STEPS > 63) ? 63 : stepped + ACTIVE_STEPS;

        if (activating && active) begin
            expect_that(trim == 6'(expected), "ACTIVE_STEPS added when active is set");
            activations++;
            if (stepped + ACTIVE_STEPS > 63)
                active_ceiling++;
        end else if (!done_in) begin
            expect_that(trim == seen_trim, "trim holds without done");
            trim_holds++;
        end else if (tail_in && seen_trim == 0) begin
            expect_that(trim == 6'd0, "trim saturates at 0");
            trim_floors++;
        end else if (!tail_in && seen_trim == 63) begin
            expect_that(trim == 6'd63, "trim saturates at 63");
            trim_ceilings++;
        end else if (tail_in) begin
            expect_that(trim == 6'(expected), "trim steps down after a tail");
            trim_downs++;
        end else begin
            expect_that(trim == 6'(expected), "trim steps up without a tail");
            trim_ups++;
        end

        // History for the next cycle, from what was observed
        if (done_in)
            turnoffs++;
        if (low_in)
            low_rises++;
        since_release = arm ? 1 : since_release + 1;
        if (!low_in) begin
            if (relaxed)
                relax_exits++;
            at_limit          = 0;
            low_since_release = 0;
            relaxed           = 0;
        end else if (arm) begin
            if (low_since_release && at_limit < RELAX_AFTER) begin
                at_limit = at_limit + 1;
                if (at_limit == RELAX_AFTER) begin
                    relaxed = 1;
                    relax_entries++;
                end
            end
            low_since_release = 1;
        end
        seen_pen    = pen;
        seen_active = active;
        seen_arm    = arm;
        seen_trim   = trim;
    endtask

    final begin
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("trim_holds = %0d", trim_holds);
        $display("trim_ups = %0d", trim_ups);
        $display("trim_downs = %0d", trim_downs);
        $display("trim_floors = %0d", trim_floors);
        $display("trim_ceilings = %0d", trim_ceilings);
        $display("activations = %0d", activations);
        $display("guard_waits = %0d", guard_waits);
        $display("guard_limits = %0d", guard_limits);
        $display("active_ceiling = %0d", active_ceiling);
        $display("releases = %0d", releases);
        $display("relaxed_releases = %0d", relaxed_releases);
        $display("relax_entries = %0d", relax_entries);
        $display("relax_exits = %0d", relax_exits);
        $display("resets_checked = %0d", resets_checked);
    end

endmodule
