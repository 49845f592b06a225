// ----------------------------------------------------------------------------
// logic_tb.sv -- self-checking testbench of gc_seq
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module logic_tb;

    localparam real PERIOD = 147.5;

    logic       zc;
    logic       low;
    logic       ready;
    logic [2:0] control;
    logic       arm, active, pen;

    int checks   = 0;
    int failures = 0;

    gc_seq dut (.sense({ready, low, zc}), .control(control));
    assign {pen, active, arm} = control;

    // ------------------------------------------------------------------------
    // Expected behaviour, stated as rules on whole loop cycles
    // ------------------------------------------------------------------------
    int  rises_since_ready;
    int  cycles_since_arm;
    bit  was_active;
    bit  low_at_rise;

    task automatic expect_that(input bit condition, input string rule);
        checks++;
        if (!condition) begin
            failures++;
            $display("failure at %0t ns: %s (arm %b, active %b, pen %b)", $time, rule, arm, active, pen);
        end
    endtask

    task automatic check_cycle();
        expect_that(pen == active, "pen follows active");
        expect_that(!$isunknown(control), "outputs known");
        if (!ready) begin
            expect_that(control == 3'b000, "all outputs low while ready is low");
            return;
        end
        if (!was_active && active) begin
            expect_that(rises_since_ready >= 8, "active only after 8 guarded rises");
            expect_that(!low_at_rise, "active set at a rise with low clear");
        end
        if (was_active)
            expect_that(active, "active holds until ready falls");
        if (!was_active) begin
            expect_that(!arm, "no release while guarded");
            expect_that(!active || rises_since_ready >= 8, "guarded start held");
        end
        if (arm) begin
            expect_that(low_at_rise, "arm only with low sampled at the rise");
            expect_that(cycles_since_arm >= 3, "two hold cycles between releases");
        end
        if (was_active && low_at_rise && cycles_since_arm >= 3)
            expect_that(arm, "release at the first allowed cycle while low");
    endtask

    // ------------------------------------------------------------------------
    // One loop cycle: low settles, zc rises, outputs are checked after 20 ns
    // ------------------------------------------------------------------------
    task automatic cycle(input bit next_low);
        low = next_low;
        #(PERIOD / 2 - 10.0);
        was_active  = active;
        low_at_rise = low;
        zc = 1'b1;
        #20.0;
        if (ready)
            rises_since_ready++;
        check_cycle();
        cycles_since_arm = arm ? 1 : cycles_since_arm + 1;
        #(PERIOD / 2 - 20.0) zc = 1'b0;
        #10.0;
    endtask

    task automatic reset_pulse();
        ready = 1'b0;
        #30.0 check_cycle();
        ready = 1'b1;
        rises_since_ready = 0;
        cycles_since_arm  = 3;
    endtask

    int seed = 11;

    initial begin
        #1 {ready, low, zc} = 3'b000;
        rises_since_ready = 0;
        cycles_since_arm  = 3;
        #20 check_cycle();

        // Held in reset while the loop runs
        repeat (5) cycle(1'b1);

        // Guarded start with VOUT below and then above its threshold
        reset_pulse();
        repeat (12) cycle(1'b1);
        repeat (3) cycle(1'b0);

        // Regulation: low held, low random, low sparse
        repeat (30) cycle(1'b1);
        repeat (200) cycle($urandom(seed) % 2 == 0);
        repeat (100) cycle($urandom(seed) % 5 == 0);

        // Reset in the middle of regulation, then a start with low clear
        reset_pulse();
        repeat (10) cycle(1'b0);
        repeat (100) cycle($urandom(seed) % 3 != 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
