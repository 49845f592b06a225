// ----------------------------------------------------------------------------
// gc_seq.sv -- release sequencer of the regulating rectifier
// ----------------------------------------------------------------------------
// The ports are packed into one input and one output vector because ngspice's
// vlnggen reorders separate ports. sense = {ready, low, zc},
// control = {pen, active, arm}.

module gc_seq (
    input  logic [2:0] sense,
    output logic [2:0] control
);

    localparam int GUARD_CYCLES = 8;
    localparam int HOLD_CYCLES  = 2;

    logic zc, low, ready;
    assign {ready, low, zc} = sense;

    logic       arm;
    logic       active;
    logic [2:0] guard_count;
    logic [1:0] holds;

    // Guarded start, then releases spaced by two hold cycles
    always_ff @(posedge zc or negedge ready) begin
        if (!ready) begin
            arm         <= 1'b0;
            active      <= 1'b0;
            guard_count <= '0;
            holds       <= 2'(HOLD_CYCLES);
        end else begin
            // Releases in the active state bring at most about 20 mA, so the
            // guarded state, which charges through the body diodes while low
            // is set, is kept until VOUT has first reached its threshold.
            if (!active) begin
                if (guard_count != 3'(GUARD_CYCLES - 1))
                    guard_count <= guard_count + 3'd1;
                else if (!low)
                    active <= 1'b1;
            end

            arm <= active && low && (holds >= 2'(HOLD_CYCLES));

            if (active && low && (holds >= 2'(HOLD_CYCLES)))
                holds <= '0;
            else if (holds < 2'(HOLD_CYCLES))
                holds <= holds + 2'd1;
        end
    end

    assign control = {active, active, arm};

endmodule
