// ----------------------------------------------------------------------------
// reset_tb.sv -- reset test of gc_seq, unknown outputs
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module reset_tb;

    // Undriven while VDD12 rises, then low from gc_bias
    logic       zc;
    logic       low;
    logic       ready;
    logic [2:0] control;
    logic [2:0] seen_unknown = '0;
    int         checks = 0;
    int unsigned signature = 0;

    gc_seq dut (.sense({ready, low, zc}), .control(control));

    // Every output bit, once ready has been low
    task automatic sample();
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            checks++;
            signature = signature * 31 + 32'(control[bit_index]);
            if ($isunknown(control[bit_index])) begin
                seen_unknown[bit_index] = 1'b1;
                $display("unknown control[%0d] at %0t ns", bit_index, $time);
            end
        end
    endtask

    task automatic zc_cycle(input logic next_low);
        low = next_low;
        #20 zc = 1'b1;
        #5  sample();
        #48 zc = 1'b0;
        #5  sample();
        #50;
    endtask

    int seed = 7;

    initial begin
        #1 {ready, low, zc} = 3'b000;

        // Reset held, inputs moving
        #9 sample();
        repeat (4) zc_cycle(1'b1);
        repeat (4) zc_cycle(1'b0);

        // Released, guarded start and releases
        ready = 1'b1;
        #10 sample();
        repeat (40) zc_cycle($urandom(seed) % 2 == 0);

        // Reset again in the middle of a cycle, then released
        low = 1'b1;
        #20 zc = 1'b1;
        #10 ready = 1'b0;
        #2  sample();
        #20 zc = 1'b0;
        #5  sample();
        ready = 1'b1;
        repeat (20) zc_cycle($urandom(seed) % 3 != 0);

        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("outputs_checked = %0d", 3);
        $display("samples = %0d", checks);
        $display("signature = %0d", signature);
        $finish;
    end

endmodule
