// The sequencer walks the eight slots of a frame for the phase driver. It runs on clk_g, the
// inverted clock, so every flop loads on the falling clk edge, half a period before the rising edge
// at which the phase driver latches its outputs. A self-correcting 4-bit Johnson counter gives the
// slot, and a registered decode gives each slot, bank-hold and SAR-window signal straight from a flop.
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

    localparam logic [1:0] FIRST_FRAME = 2'd2;
    localparam logic [1:0] RUNNING     = 2'd3;

    // reset synchroniser
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk_g or negedge rst_n)
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};

    assign run_n = sync[1];

    // Johnson counter, one state ahead of the slot register
    logic [3:0] johnson;
    logic [3:0] johnson_next;

    // Bit 2 takes the majority of bits 0 to 2 instead of bit 1. Legal states are unchanged, and any
    // illegal state reaches the legal cycle within three clocks.
    assign johnson_next = {johnson[2],
                           (johnson[0] & johnson[1]) | (johnson[1] & johnson[2]) | (johnson[0] & johnson[2]),
                           johnson[0],
                           ~johnson[3]};

    // slot decode
    logic [7:0] slot_next;

    assign slot_next[0] = ~johnson[3] & ~johnson[0];
    assign slot_next[1] =  johnson[0] & ~johnson[1];
    assign slot_next[2] =  johnson[1] & ~johnson[2];
    assign slot_next[3] =  johnson[2] & ~johnson[3];
    assign slot_next[4] =  johnson[3] &  johnson[0];
    assign slot_next[5] = ~johnson[0] &  johnson[1];
    assign slot_next[6] = ~johnson[1] &  johnson[2];
    assign slot_next[7] = ~johnson[2] &  johnson[3];

    // laps since reset: two idle laps, the first frame, then running
    logic [1:0] laps;
    logic       active;
    logic       running;

    assign active  = (laps >= FIRST_FRAME);
    assign running = (laps == RUNNING);

    // Bank B is never sampled before the first frame, so its hold and SAR window stay off until the
    // counter has completed that frame.
    always_ff @(posedge clk_g or negedge run_n)
        if (!run_n) begin
            johnson <= '0;
            laps    <= '0;
            slot    <= '0;
            hold_a  <= 1'b0;
            hold_b  <= 1'b0;
            sar_win <= 1'b0;
            ready   <= 1'b0;
        end else begin
            johnson <= johnson_next;
            if (slot_next[7] && !running) laps <= laps + 2'd1;
            slot    <= active ? slot_next : '0;
            hold_a  <= active & johnson[3];
            hold_b  <= running & ~johnson[3];
            sar_win <= (active & (slot_next[5] | slot_next[6])) | (running & (slot_next[1] | slot_next[2]));
            ready   <= ready | (active & slot_next[7]);
        end

endmodule
