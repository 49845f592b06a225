// ----------------------------------------------------------------------------
// gc_seq.sv -- release sequencer and turn-off trim
// ----------------------------------------------------------------------------
// The ports are packed into one input and one output vector because ngspice's
// vlnggen reorders separate ports. sense = {ready, low, zc, done, tail},
// control = {pen, active, arm, trim[5:0]}.

module gc_seq (
    input  logic [4:0] sense,
    output logic [8:0] control
);

    localparam int GUARD_TURNOFFS = 20;
    localparam int GUARD_LIMIT    = 63;
    localparam int HOLD_CYCLES  = 2;
    localparam int RELAX_AFTER  = 8;
    localparam int TRIM_MIDDLE  = 32;
    localparam int ACTIVE_STEPS = 3;

    logic zc, low, ready, done, tail;
    assign {ready, low, zc, done, tail} = sense;

    logic       pen;
    logic       arm;
    logic       active;
    logic [5:0] trim;
    logic [4:0] guard_count;
    logic [5:0] guard_rises;
    logic [1:0] holds;
    logic [3:0] at_limit;
    logic       low_since_release;
    logic       relaxed;

    // ------------------------------------------------------------------------
    // Release spacing
    // ------------------------------------------------------------------------
    // A release is at the limit when low was set at every zc rise since the
    // one before it, so the spacing alone held it back.
    logic       release_now;
    logic [1:0] holds_needed;

    assign holds_needed = relaxed ? 2'd1 : 2'(HOLD_CYCLES);
    assign release_now  = active && low && (holds >= holds_needed);

    // ------------------------------------------------------------------------
    // Trim code
    // ------------------------------------------------------------------------
    // At the rise that sets active the step of the last guarded turn-off is
    // taken first and ACTIVE_STEPS is added to its result.
    logic       activate;
    logic [5:0] code;
    logic [5:0] stepped;
    logic [6:0] raised;
    logic [5:0] trim_next;

    // The guard counts cycles that ended in a rectifier turn-off, so the
    // trim has taken at least 20 steps before the first release. 63 rises
    // with low set end the guard as well, should done never be reported.
    assign activate  = !active && !low && (guard_count == 5'(GUARD_TURNOFFS) ||
                                           guard_rises == 6'(GUARD_LIMIT));
    // A simulator that starts with ready low sees no falling edge and leaves
    // the register at zero, so the first rise after ready steps from the
    // middle code, as it does after the reset in silicon.
    assign code      = pen ? trim : 6'(TRIM_MIDDLE);
    assign stepped   = !done                     ? code
                     : (tail && code != 6'd0)    ? code - 6'd1
                     : (!tail && code != 6'd63)  ? code + 6'd1
                     :                             code;
    assign raised    = {1'b0, stepped} + 7'(ACTIVE_STEPS);
    assign trim_next = !activate ? stepped : (raised > 7'd63 ? 6'd63 : raised[5:0]);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(posedge zc or negedge ready) begin
        if (!ready) begin
            pen               <= 1'b0;
            arm               <= 1'b0;
            active            <= 1'b0;
            trim              <= 6'(TRIM_MIDDLE);
            guard_count       <= '0;
            guard_rises       <= '0;
            holds             <= 2'(HOLD_CYCLES);
            at_limit          <= '0;
            low_since_release <= 1'b0;
            relaxed           <= 1'b0;
        end else begin
            // pen is taken at the first zc rise rather than from ready, so
            // no path runs from an input straight to an output. The
            // rectifier and the trim then run from the first guarded cycle.
            pen  <= 1'b1;
            trim <= trim_next;

            // Guarded start: 20 turn-offs, then the first rise with low clear
            if (done && guard_count != 5'(GUARD_TURNOFFS))
                guard_count <= guard_count + 5'd1;
            if (low && guard_rises != 6'(GUARD_LIMIT))
                guard_rises <= guard_rises + 6'd1;
            if (activate)
                active <= 1'b1;

            arm <= release_now;
            if (release_now)
                holds <= '0;
            else if (holds < 2'(HOLD_CYCLES))
                holds <= holds + 2'd1;

            if (!low) begin
                at_limit          <= '0;
                low_since_release <= 1'b0;
                relaxed           <= 1'b0;
            end else if (release_now) begin
                low_since_release <= 1'b1;
                if (low_since_release && at_limit != 4'(RELAX_AFTER))
                    at_limit <= at_limit + 4'd1;
                if (low_since_release && at_limit == 4'(RELAX_AFTER - 1))
                    relaxed <= 1'b1;
            end
        end
    end

    assign control = {pen, active, arm, trim};

endmodule
