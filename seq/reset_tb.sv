// ----------------------------------------------------------------------------
// reset_tb.sv -- reset test of gc_seq, unknown outputs
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module reset_tb;

    localparam int OUTPUTS     = 9;
    localparam int TRIM_MIDDLE = 32;

    // Undriven while VDD12 rises, then low from gc_bias
    logic       zc;
    logic       low;
    logic       ready;
    logic       done;
    logic       tail;
    logic [8:0] control;

    logic [OUTPUTS-1:0] seen_unknown = '0;
    logic [OUTPUTS-1:0] checked      = '0;
    int                 samples      = 0;
    int                 wrong_values = 0;
    int unsigned        signature    = 0;

    gc_seq dut (.sense({ready, low, zc, done, tail}), .control(control));

    // Every output bit, once ready has been low
    task automatic sample();
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            samples++;
            checked[bit_index] = 1'b1;
            signature = signature * 31 + 32'(control[bit_index]);
            if (control[bit_index] !== 1'b0 && control[bit_index] !== 1'b1) begin
                seen_unknown[bit_index] = 1'b1;
                $display("unknown control[%0d] at %0t ns", bit_index, $time);
            end
        end
    endtask

    // Values held while ready is low: pen, active and arm low, trim 32
    task automatic sample_in_reset();
        sample();
        if (control !== {3'b000, 6'(TRIM_MIDDLE)}) begin
            wrong_values++;
            $display("control %b in reset at %0t ns", control, $time);
        end
    endtask

    task automatic zc_cycle(input logic next_low, input logic next_done, input logic next_tail);
        low = next_low;
        #20 zc = 1'b1;
        #5  if (ready) sample(); else sample_in_reset();
        #48 zc = 1'b0;
        #3  {done, tail} = {next_done, next_tail};
        #2  if (ready) sample(); else sample_in_reset();
        #50;
    endtask

    int seed = 7;

    initial begin
        #1 {ready, low, zc} = 3'b000;

        // Reset held, inputs moving; done and tail unknown at first
        #9 sample_in_reset();
        repeat (4) zc_cycle(1'b1, 1'b1, 1'b0);
        repeat (4) zc_cycle(1'b0, 1'b1, 1'b1);

        // Released, guarded start and releases
        ready = 1'b1;
        #10 sample();
        repeat (40) zc_cycle($urandom(seed) % 2 == 0, $urandom(seed) % 4 != 0, $urandom(seed) % 2 == 0);

        // Reset again in the middle of a cycle, then released
        low = 1'b1;
        #20 zc = 1'b1;
        #10 ready = 1'b0;
        #2  sample_in_reset();
        #20 zc = 1'b0;
        #5  sample_in_reset();
        ready = 1'b1;
        repeat (20) zc_cycle($urandom(seed) % 3 != 0, 1'b1, $urandom(seed) % 2 == 0);

        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("outputs_checked = %0d", $countones(checked));
        $display("wrong_reset_values = %0d", wrong_values);
        $display("samples = %0d", samples);
        $display("signature = %0d", signature);
        $finish;
    end

endmodule
