// ----------------------------------------------------------------------------
// logic_tb.sv -- self-checking testbench of gc_seq
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module logic_tb;

    localparam real PERIOD = 147.5;

    logic       zc;
    logic       low;
    logic       ready;
    logic       done;
    logic       tail;
    logic [8:0] control;

    gc_seq       dut   (.sense({ready, low, zc, done, tail}), .control(control));
    gc_seq_rules rules (.sense({ready, low, zc, done, tail}), .control(control));

    // ------------------------------------------------------------------------
    // One loop cycle
    // ------------------------------------------------------------------------
    // low settles 10 ns before the zc rise. done and tail change 3 ns after
    // the zc fall, as the capture flip-flops of gc_drvp would.
    task automatic cycle(input bit next_low, input bit next_done, input bit next_tail);
        low = next_low;
        #10.0 zc = 1'b1;
        #(PERIOD / 2) zc = 1'b0;
        #3.0 {done, tail} = {next_done, next_done & next_tail};
        #(PERIOD / 2 - 13.0);
    endtask

    task automatic reset_pulse(input real width);
        ready = 1'b0;
        #(width) ready = 1'b1;
    endtask

    int seed = 11;

    function automatic bit chance(int percent);
        return $urandom(seed) % 100 < percent;
    endfunction

    initial begin
        {ready, low, zc, done, tail} = 5'b00000;
        #20;

        // Held in reset while the loop runs
        repeat (5) cycle(1'b1, 1'b1, 1'b0);

        // Guarded start: the trim climbs and VOUT reaches its threshold
        // before 20 turn-offs, so the guarded state regulates until then
        reset_pulse(30.0);
        repeat (12) cycle(1'b1, 1'b1, 1'b0);
        repeat (3) cycle(1'b0, 1'b0, 1'b0);
        repeat (8) cycle(1'b1, 1'b1, 1'b0);
        repeat (3) cycle(1'b0, 1'b1, 1'b1);

        // Low held: three-cycle spacing, then the relaxed spacing
        repeat (60) cycle(1'b1, 1'b1, chance(50));

        // One rise with low clear returns to three cycles
        cycle(1'b0, 1'b0, 1'b0);
        repeat (40) cycle(1'b1, 1'b1, chance(50));

        // Low clear just before the relaxed spacing would engage
        cycle(1'b0, 1'b1, 1'b0);
        repeat (23) cycle(1'b1, 1'b1, 1'b0);
        cycle(1'b0, 1'b1, 1'b0);
        repeat (30) cycle(1'b1, 1'b0, 1'b0);

        // Trim against both ends
        repeat (40) cycle(chance(60), 1'b1, 1'b0);
        repeat (75) cycle(chance(60), 1'b1, 1'b1);
        repeat (10) cycle(chance(60), chance(50), 1'b0);

        // Regulation with random low, done and tail
        repeat (300) cycle(chance(50), chance(80), chance(50));
        repeat (200) cycle(chance(20), chance(80), chance(50));
        repeat (200) cycle(chance(90), chance(80), chance(50));

        // Reset in the middle of a zc-high phase
        low = 1'b1;
        #10.0 zc = 1'b1;
        #20.0 ready = 1'b0;
        #20.0 ready = 1'b1;
        #(PERIOD / 2 - 40.0) zc = 1'b0;
        #(PERIOD / 2 - 10.0);

        // Guarded start with the trim at its top, so ACTIVE_STEPS saturates
        repeat (40) cycle(1'b1, 1'b1, 1'b0);
        repeat (5) cycle(1'b0, 1'b0, 1'b0);
        repeat (100) cycle(chance(70), chance(80), chance(50));

        // Guarded start with the trim at its bottom
        reset_pulse(100.0);
        repeat (40) cycle(1'b1, 1'b1, 1'b1);
        repeat (5) cycle(1'b0, 1'b1, 1'b1);
        repeat (100) cycle(chance(70), chance(80), chance(50));

        // Start in which done is never reported: the limit of rises with
        // low set ends the guard
        reset_pulse(40.0);
        repeat (70) cycle(1'b1, 1'b0, 1'b0);
        repeat (3) cycle(1'b0, 1'b0, 1'b0);
        repeat (30) cycle(chance(70), chance(80), chance(50));

        // Start with low already clear, then random runs
        reset_pulse(50.0);
        repeat (10) cycle(1'b0, 1'b0, 1'b0);
        repeat (400) cycle(chance(75), chance(80), chance(50));

        $finish;
    end

endmodule
