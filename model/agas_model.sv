`timescale 1ns / 1ps
// Real-number model of one AGAS channel. The real sequencer and the phase driver's logic, with one
// delay d per driven phase, produce every phase of the timing table. The sampling core is a set of
// charge equations on those phases, with tap gains, unit capacitances, reset residuals, kT/C noise
// and the follower taken from block runs at one corner through the parameter file.

module agas_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter integer SEED = 1,
    // phase driver delay at tt, between the phases bench's 0.23 ns (phi_in fall) and 0.87 ns (phi_h rise)
    parameter real d = 0.25,
    // rail-good release after pd falls, while the header brings vdd_sw up
    parameter real RAIL_RAMP = 5.0
) (
    input  logic clk,
    input  logic pd,
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn,
    output logic sar_sample,
    output logic ready
);

    localparam real BOLTZMANN = 1.380649e-23;

    // clock gate and rail-good reset
    logic clk_g;
    logic rst_n;

    assign clk_g = ~(clk | pd);
    assign #(RAIL_RAMP, 0) rst_n = (pd === 1'b0);

    // sequencer
    logic [7:0] slot;
    logic       hold_a;
    logic       hold_b;
    logic       sar_win;
    logic       sequencer_ready;

    agas_sequencer sequencer (
        .clk_g  (clk_g),
        .rst_n  (rst_n),
        .slot   (slot),
        .hold_a (hold_a),
        .hold_b (hold_b),
        .sar_win(sar_win),
        .ready  (sequencer_ready)
    );

    // retiming latches, open while clk is high, emptied by the reset
    logic [7:0] slot_q;
    logic       hold_a_q;
    logic       hold_b_q;
    logic       sar_q;
    logic       ready_q;

    always_latch
        if (!rst_n) begin
            slot_q   <= '0;
            hold_a_q <= 1'b0;
            hold_b_q <= 1'b0;
            sar_q    <= 1'b0;
            ready_q  <= 1'b0;
        end else if (!clk_g) begin
            slot_q   <= slot;
            hold_a_q <= hold_a;
            hold_b_q <= hold_b;
            sar_q    <= sar_win;
            ready_q  <= sequencer_ready;
        end

    // half-period copies, open while clk is low
    logic slot3_late;
    logic slot7_late;
    logic sar_late;

    logic slot3_q;
    logic slot7_q;

    assign slot3_q = slot_q[3];
    assign slot7_q = slot_q[7];

    always_latch
        if (!rst_n) begin
            slot3_late <= 1'b0;
            slot7_late <= 1'b0;
            sar_late   <= 1'b0;
        end else if (clk_g) begin
            slot3_late <= slot3_q;
            slot7_late <= slot7_q;
            sar_late   <= sar_q;
        end

    // phases, each behind its interlocks and one driver delay
    logic       phi_in;
    logic [7:0] phi_t;
    logic [1:0] phi_h;
    logic [1:0] phi_r;
    logic [7:0] steer_set;
    logic       steered;

    assign steered = |(phi_t & slot_q);
    assign #d phi_in = rst_n & clk_g & steered;

    // A steering phase sets on its slot once its neighbour and its bank's reset are low, then
    // holds itself until phi_in has fallen, so it always opens after the sampling edge.
    for (genvar k = 0; k < 8; k++) begin : steering
        assign steer_set[k] = slot_q[k] & ~phi_r[k / 4] & ~phi_t[(k + 7) % 8];
        assign #d phi_t[k] = rst_n & (steer_set[k] | (phi_t[k] & phi_in));
    end

    assign #d phi_h[0] = rst_n & hold_a_q & ~slot7_late & ~(slot7_q & clk_g) & ~phi_r[1] & ~phi_t[3];
    assign #d phi_h[1] = rst_n & hold_b_q & ~slot3_late & ~(slot3_q & clk_g) & ~phi_r[0] & ~phi_t[7];
    assign #d phi_r[0] = rst_n & ~phi_h[0] & slot7_q & (clk_g | slot7_late);
    assign #d phi_r[1] = rst_n & ~phi_h[1] & slot3_q & (clk_g | slot3_late);
    assign #d sar_sample = rst_n & sar_q & (clk_g | sar_late);

    // ready rises only once its SAR instant is over, then holds itself
    assign #d ready = rst_n & ready_q & (~sar_sample | ready);

    // parameters from the block runs
    real vcm;
    real c_unit;
    real c_g;
    real kelvin;
    real residual_unit;
    real residual_g;
    real coupling_g;
    bit  noise_on;
    real tap_gain[2][8];
    real tap_offset[2][8];
    real weight[2][8];
    real follower_gain[2];
    real follower_offset[2];

    // charge on the units and on g
    real unit_v[2][8];
    real g_v[2];
    bit  holding[8];

    function automatic real lookup(input string name);
        int    file;
        int    count;
        string key;
        real   value;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "agas_model: cannot open the parameter file %s", PARAMETERS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, value);
            if (count == 2 && key == name) begin
                $fclose(file);
                return value;
            end
        end
        $fclose(file);
        $fatal(1, "agas_model: %s has no value for %s", PARAMETERS, name);
        return 0.0;
    endfunction

    string side_name[2] = '{"p", "n"};
    string bank_name[2] = '{"a", "b"};

    initial begin
        vcm           = lookup("vcm");
        c_unit        = lookup("c_unit");
        c_g           = lookup("c_g");
        kelvin        = lookup("temperature") + 273.15;
        residual_unit = lookup("residual_unit");
        residual_g    = lookup("residual_g");
        coupling_g    = lookup("coupling_g");
        noise_on      = lookup("noise") != 0.0;
        for (int side = 0; side < 2; side++) begin
            g_v[side] = vcm;
            for (int unit = 0; unit < 8; unit++)
                unit_v[side][unit] = vcm;
        end
        for (int unit = 0; unit < 8; unit++)
            holding[unit] = 1'b0;
        for (int side = 0; side < 2; side++) begin
            follower_gain[side]   = lookup($sformatf("follower_gain_%s", side_name[side]));
            follower_offset[side] = lookup($sformatf("follower_offset_%s", side_name[side]));
            for (int unit = 0; unit < 8; unit++) begin
                tap_gain[side][unit]   = lookup($sformatf("tap_gain_%s_%s_%0d", side_name[side], bank_name[unit / 4], unit % 4));
                tap_offset[side][unit] = lookup($sformatf("tap_offset_%s_%s_%0d", side_name[side], bank_name[unit / 4], unit % 4));
                weight[side][unit]     = lookup($sformatf("weight_%s_%s_%0d", side_name[side], bank_name[unit / 4], unit % 4));
            end
        end
    end

    // kT/C noise
    integer seed = SEED;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real ktc(input real capacitance);
        return noise_on ? $sqrt(BOLTZMANN * kelvin / capacitance) * normal() : 0.0;
    endfunction

    // Sampling at the input switch's falling edge. A unit keeps the part of its old charge that
    // the reset left, on top of what it takes from the input.
    always @(negedge phi_in) begin
        real sampled[2];
        sampled[0] = vinp;
        sampled[1] = vinn;
        for (int unit = 0; unit < 8; unit++)
            if (phi_t[unit] === 1'b1) begin
                holding[unit] = 1'b1;
                for (int side = 0; side < 2; side++)
                    unit_v[side][unit] = unit_v[side][unit] + tap_gain[side][unit] * (sampled[side] - vcm)
                                         + tap_offset[side][unit] + ktc(weight[side][unit] * c_unit);
            end
    end

    // charge sharing of a bank onto g
    for (genvar bank = 0; bank < 2; bank++) begin : sharing
        always @(posedge phi_h[bank]) begin
            for (int side = 0; side < 2; side++) begin
                real charge;
                real capacitance;
                charge = c_g * g_v[side];
                capacitance = c_g;
                for (int unit = 4 * bank; unit < 4 * bank + 4; unit++) begin
                    charge += weight[side][unit] * c_unit * unit_v[side][unit];
                    capacitance += weight[side][unit] * c_unit;
                end
                g_v[side] = charge / capacitance;
                for (int unit = 4 * bank; unit < 4 * bank + 4; unit++)
                    unit_v[side][unit] = g_v[side];
            end
            for (int unit = 4 * bank; unit < 4 * bank + 4; unit++)
                holding[unit] = 1'b0;
        end

        // Reset of the bank's units and of g, leaving a residual of their old charge. The step on g
        // couples through the open sharing switches into the other bank's units that already hold
        // a sample, but not into the one that is still tracking.
        always @(negedge phi_r[bank]) begin
            for (int side = 0; side < 2; side++) begin
                real step;
                step = vcm + residual_g * (g_v[side] - vcm) + ktc(c_g) - g_v[side];
                g_v[side] = g_v[side] + step;
                for (int unit = 4 * bank; unit < 4 * bank + 4; unit++)
                    unit_v[side][unit] = vcm + residual_unit * (unit_v[side][unit] - vcm);
                for (int unit = 4 * (1 - bank); unit < 4 * (1 - bank) + 4; unit++)
                    if (holding[unit] && phi_t[unit] !== 1'b1)
                        unit_v[side][unit] = unit_v[side][unit] + coupling_g * step;
            end
        end
    end

    // follower
    always @(g_v[0], g_v[1]) begin
        voutp = follower_gain[0] * g_v[0] + follower_offset[0];
        voutn = follower_gain[1] * g_v[1] + follower_offset[1];
    end

endmodule
