`timescale 1ns / 1ps
// Self-checking testbench of the sequencer in the channel model, with its reset test

module agas_logic_tb;

    localparam real PERIOD = 5.0;
    // two synchroniser clocks and sixteen idle ones between release and slot 0
    localparam int  IDLE_FALLS = 18;

    logic clk = 1'b0;
    logic pd = 1'b0;
    real  vinp = 0.45;
    real  vinn = 0.25;
    real  voutp;
    real  voutn;
    logic sar_sample;
    logic ready;

    agas_model #(.PARAMETERS("tb/model_parameters_ideal.txt")) dut (
        .clk       (clk),
        .pd        (pd),
        .vinp      (vinp),
        .vinn      (vinn),
        .voutp     (voutp),
        .voutn     (voutn),
        .sar_sample(sar_sample),
        .ready     (ready)
    );

    // clock, which the stimulus can hold high or low
    bit clock_run = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_run) clk = ~clk;
    end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("logic: FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Frame position. QUIET expects every phase low (power-down and the idle laps), FRAMES the
    // timing table, TRACK counts slots without checking and FREE does neither.
    typedef enum {FREE, QUIET, TRACK, FRAMES} mode_t;

    mode_t mode = FREE;
    int    frame = 0;
    int    slot = 0;
    int    falls_since_release = -1;
    bit    resync = 1'b0;
    event  frame_started;

    // legal Johnson states, slot 0 in the low nibble
    localparam logic [31:0] LEGAL = 32'b1000_1100_1110_1111_0111_0011_0001_0000;

    function automatic int legal_slot(input logic [3:0] state);
        for (int k = 0; k < 8; k++)
            if (state === LEGAL[4 * k +: 4]) return k;
        return -1;
    endfunction

    always @(negedge dut.rst_n) falls_since_release = -1;
    always @(posedge dut.rst_n) falls_since_release = 0;

    // Expected levels of each half period. They are sampled at the clock edge that ends it, which
    // works because every phase of the model lags the clock by at least d.
    task automatic check_state(input int half);
        logic       phase_in;
        logic [7:0] steering;
        logic [1:0] sharing;
        logic [1:0] resetting;
        logic       window;
        logic       valid;
        string      where;

        if (mode == QUIET) begin
            phase_in  = 1'b0;
            steering  = '0;
            sharing   = '0;
            resetting = '0;
            window    = 1'b0;
            valid     = 1'b0;
            where     = "idle";
        end else if (mode == FRAMES) begin
            phase_in     = half == 1;
            steering     = 8'b1 << slot;
            sharing[0]   = (slot >= 4 && slot <= 6) || (slot == 7 && half == 0);
            resetting[0] = slot == 7 && half == 1;
            sharing[1]   = frame > 0 && (slot <= 2 || (slot == 3 && half == 0));
            resetting[1] = slot == 3 && half == 1;
            window       = (slot == 5 && half == 1) || slot == 6 || (frame > 0 && ((slot == 1 && half == 1) || slot == 2));
            valid        = frame > 0 || slot == 7;
            where        = $sformatf("frame %0d slot %0d", frame, slot);
        end else
            return;

        where = {where, half ? ", clk low" : ", clk high"};
        if (dut.phi_in !== phase_in) fail($sformatf("%s: phi_in %b, expected %b", where, dut.phi_in, phase_in));
        if (dut.phi_t !== steering) fail($sformatf("%s: phi_t %b, expected %b", where, dut.phi_t, steering));
        if (dut.phi_h !== sharing) fail($sformatf("%s: phi_h %b, expected %b", where, dut.phi_h, sharing));
        if (dut.phi_r !== resetting) fail($sformatf("%s: phi_r %b, expected %b", where, dut.phi_r, resetting));
        if (sar_sample !== window) fail($sformatf("%s: sar_sample %b, expected %b", where, sar_sample, window));
        if (ready !== valid) fail($sformatf("%s: ready %b, expected %b", where, ready, valid));
    endtask

    always @(negedge clk) begin
        check_state(0);
        if (falls_since_release >= 0) falls_since_release++;
    end

    always @(posedge clk) begin
        check_state(1);
        if (mode == QUIET && falls_since_release == IDLE_FALLS) begin
            mode  = FRAMES;
            frame = 0;
            slot  = 0;
            -> frame_started;
        end else if (resync) begin
            // the counter is legal again, so the slot that starts now is known
            resync = 1'b0;
            slot   = legal_slot(dut.sequencer.johnson);
            frame  = 2;
            mode   = TRACK;
            if (slot < 0) fail("resynchronised on an illegal counter state");
        end else if (mode == FRAMES || mode == TRACK) begin
            slot = (slot + 1) % 8;
            if (slot == 0) begin
                frame++;
                mode = FRAMES;
                -> frame_started;
            end
        end
    end

    // orders that hold at every moment
    logic two_steered;
    logic both_shared;
    logic shared_in_reset;
    logic tracking_unsteered;
    logic any_phase;

    assign two_steered        = (dut.phi_t & (dut.phi_t - 8'd1)) != 8'd0;
    assign both_shared        = &dut.phi_h;
    assign shared_in_reset    = |(dut.phi_h & dut.phi_r);
    assign tracking_unsteered = dut.phi_in & ~|dut.phi_t;
    assign any_phase          = dut.phi_in | (|dut.phi_t) | (|dut.phi_h) | (|dut.phi_r) | sar_sample | ready;

    always @(posedge two_steered) if (mode == QUIET || mode == FRAMES) fail("two steering phases high");
    always @(posedge both_shared) if (mode == QUIET || mode == FRAMES) fail("both banks shared onto g");
    always @(posedge shared_in_reset) if (mode == QUIET || mode == FRAMES) fail("a bank shared and reset at once");
    always @(posedge tracking_unsteered) if (mode == QUIET || mode == FRAMES) fail("input switch tracking with no unit steered");
    always @(posedge any_phase) if (mode == QUIET) fail("a phase rose while the channel is idle");

    // steering in turn
    for (genvar k = 0; k < 8; k++) begin : steering_order
        always @(posedge dut.phi_t[k])
            if (mode == FRAMES && (k != slot || clk !== 1'b1))
                fail($sformatf("phi_t[%0d] rose in slot %0d", k, slot));
    end

    // SAR window edges, and ready at the first two SAR instants after release (design review R9)
    int sar_falls = 0;

    always @(posedge dut.rst_n) sar_falls = 0;

    always @(posedge sar_sample)
        if (mode == FRAMES && (clk !== 1'b0 || !(slot == 5 || (slot == 1 && frame > 0))))
            fail($sformatf("sar_sample rose in frame %0d slot %0d with clk %b", frame, slot, clk));

    always @(negedge sar_sample) if (mode != FREE) begin
        if (mode == FRAMES && (clk !== 1'b1 || !(slot == 7 || (slot == 3 && frame > 0))))
            fail($sformatf("sar_sample fell in frame %0d slot %0d with clk %b", frame, slot, clk));
        sar_falls++;
        if (sar_falls == 1 && ready !== 1'b0) fail("ready high at the first SAR instant after release");
        if (sar_falls == 2 && ready !== 1'b1) fail("ready low at the second SAR instant after release");
    end

    // reset test: sequencer outputs and the model's digital outputs
    localparam int WATCHED = 14;
    logic [WATCHED-1:0] watched;
    bit   [WATCHED-1:0] unknown = '0;
    bit                 watching = 1'b0;
    string              watched_name[WATCHED] = '{"ready", "sar_sample", "sequencer ready", "sar_win", "hold_b",
                                                  "hold_a", "slot[0]", "slot[1]", "slot[2]", "slot[3]", "slot[4]",
                                                  "slot[5]", "slot[6]", "slot[7]"};

    assign watched = {dut.slot, dut.hold_a, dut.hold_b, dut.sar_win, dut.sequencer_ready, sar_sample, ready};

    task automatic scan_unknown();
        for (int bit_index = 0; bit_index < WATCHED; bit_index++)
            if (watched[bit_index] !== 1'b0 && watched[bit_index] !== 1'b1 && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("logic: UNKNOWN at %0.3f ns: %s is %b", $realtime, watched_name[bit_index], watched[bit_index]);
            end
    endtask

    always @(clk) begin
        if (!watching && dut.rst_n === 1'b0) watching = 1'b1;
        if (watching) scan_unknown();
    end

    always @(watched) if (watching) scan_unknown();

    // stimulus helpers
    task automatic wait_frames(input int count);
        fork
            repeat (count) @frame_started;
            begin
                #((count + 1) * 8 * PERIOD + 200);
                fail($sformatf("%0d frames did not start in time", count));
            end
        join_any
        disable fork;
    endtask

    task automatic wake_up();
        $display("logic: step at %0.3f ns: pd released", $realtime);
        pd = 1'b0;
        wait_frames(4);
        if (sar_falls < 2) fail($sformatf("only %0d SAR instants after release", sar_falls));
    endtask

    task automatic power_down_mid_frame(input real hold);
        wait_frames(1);
        repeat (3) @(posedge clk);
        #1.3;
        $display("logic: step at %0.3f ns: pd asserted in frame %0d slot %0d", $realtime, frame, slot);
        pd = 1'b1;
        mode = FREE;
        #2.0;
        if (any_phase !== 1'b0)
            fail($sformatf("phases left on 2 ns into power-down: phi_in %b phi_t %b phi_h %b phi_r %b sar_sample %b ready %b",
                           dut.phi_in, dut.phi_t, dut.phi_h, dut.phi_r, sar_sample, ready));
        mode = QUIET;
        #(hold);
        wake_up();
    endtask

    // one illegal state into the counter, mid-slot
    logic [3:0] deposited;

    task automatic deposit(input logic [3:0] state, input int at_slot);
        int clocks;
        wait_frames(1);
        repeat (at_slot) @(posedge clk);
        #1.0;
        mode = FREE;
        deposited = state;
        force dut.sequencer.johnson = deposited;
        #0.1;
        release dut.sequencer.johnson;
        clocks = 0;
        while (legal_slot(dut.sequencer.johnson) < 0 && clocks <= 8) begin
            @(posedge dut.clk_g);
            clocks++;
        end
        if (clocks > 8) fail($sformatf("illegal state %b not back on the legal cycle after 8 clocks", state));
        else begin
            $display("logic: state %b legal after %0d clocks", state, clocks);
            resync = 1'b1;
            wait_frames(3);
        end
    endtask

    task automatic stop_clock(input logic level, input real hold, input int at_slot);
        repeat (at_slot) @(posedge clk);
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_run = 1'b0;
        $display("logic: step at %0.3f ns: clock held %0s in frame %0d slot %0d", $realtime, level ? "high" : "low", frame, slot);
        #(hold);
        clock_run = 1'b1;
        wait_frames(2);
    endtask

    // a stuck test ends the run, so the figures are never printed
    initial begin
        #20000;
        $display("logic: FAIL at %0.3f ns: watchdog", $realtime);
        $finish;
    end

    initial begin
        // Power-down is asserted after time zero, so that every flop sees its reset edge. A reset
        // already low at time zero can be missed by flops that are not yet waiting for it.
        #1.0;
        pd = 1'b1;
        mode = QUIET;
        #(20 * PERIOD + 0.3);
        wake_up();

        // every illegal Johnson state, each in another slot
        begin
            int index;
            index = 0;
            for (int state = 0; state < 16; state++)
                if (legal_slot(state) < 0) begin
                    deposit(state, index);
                    index++;
                end
            if (index != 8) fail($sformatf("%0d illegal states deposited, expected 8", index));
        end

        // power-down in the middle of a frame, then the wake-up order again
        power_down_mid_frame(150.7);

        // clock held low, then high, for a while
        stop_clock(1'b0, 100.0, 2);
        stop_clock(1'b1, 100.0, 5);

        $display("logic: done at %0.3f ns", $realtime);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
