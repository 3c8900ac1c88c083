// The sequencer walks the eight slots of a frame for the phase driver. It runs on clk_g, the
// inverted clock, so every flop loads on the falling clk edge and its decoded outputs settle half a
// period before the rising edge at which the phase driver's latches take them. A self-correcting
// 4-bit Johnson counter is the slot, and each output is a small decode of it and of a lap counter.
// After reset the counter runs two idle laps (16 clocks) while the follower bias settles, then starts
// at slot 0.

module agas_sequencer (
    input  logic       clk_g,
    input  logic       rst_n,
    output logic [7:0] slot,
    output logic       hold_a,
    output logic       hold_b,
    output logic       sar_win,
    output logic       ready
);

    // reset synchroniser
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk_g or negedge rst_n)
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};

    assign run_n = sync[1];

    // Johnson counter and laps since reset
    logic [3:0] johnson;
    logic [3:0] johnson_next;
    logic [1:0] laps;
    logic       last_slot;
    logic       active;
    logic       running;

    // Bit 2 takes the majority of bits 0 to 2 instead of bit 1. Legal states are unchanged, and any
    // illegal state reaches the legal cycle within four clocks.
    assign johnson_next = {johnson[2],
                           (johnson[0] & johnson[1]) | (johnson[1] & johnson[2]) | (johnson[0] & johnson[2]),
                           johnson[0],
                           ~johnson[3]};

    assign last_slot = johnson[3] & ~johnson[2];
    assign active    = laps[1];
    assign running   = laps[1] & laps[0];

    // laps: 0 and 1 idle, 2 the first frame, 3 running
    always_ff @(posedge clk_g or negedge run_n)
        if (!run_n) begin
            johnson <= '0;
            laps    <= '0;
        end else begin
            johnson <= johnson_next;
            if (last_slot && !running) laps <= laps + 2'd1;
        end

    // slot decode
    logic [7:0] state;

    assign state[0] = ~johnson[3] & ~johnson[0];
    assign state[1] =  johnson[0] & ~johnson[1];
    assign state[2] =  johnson[1] & ~johnson[2];
    assign state[3] =  johnson[2] & ~johnson[3];
    assign state[4] =  johnson[3] &  johnson[0];
    assign state[5] = ~johnson[0] &  johnson[1];
    assign state[6] = ~johnson[1] &  johnson[2];
    assign state[7] = last_slot;

    // Bank B is never sampled before the first frame, so its hold and SAR window stay off until the
    // counter has completed that frame.
    assign slot    = active ? state : '0;
    assign hold_a  = active & johnson[3];
    assign hold_b  = running & ~johnson[3];
    assign sar_win = (active & ~johnson[0] & johnson[2]) | (running & johnson[0] & ~johnson[2]);
    assign ready   = active & (laps[0] | last_slot);

endmodule
