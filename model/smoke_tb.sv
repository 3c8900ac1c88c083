`timescale 1ns / 1ps
// Smoke test of agas_model: wake-up order, phase timing and a held DC level

module smoke_tb;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real  vinp = 0.45;
    real  vinn = 0.25;
    real  voutp;
    real  voutn;
    logic sar_sample;
    logic ready;
    int   errors = 0;

    agas_model #(.PARAMETERS("tests/cases/model_parameters_nominal.txt")) dut (
        .clk       (clk),
        .pd        (pd),
        .vinp      (vinp),
        .vinn      (vinn),
        .voutp     (voutp),
        .voutn     (voutn),
        .sar_sample(sar_sample),
        .ready     (ready)
    );

    always #2.5 clk = ~clk;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("smoke: FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // orders that must hold at every moment
    always @(dut.phi_t, dut.phi_h, dut.phi_r, dut.phi_in) begin
        #0.001;
        check($countones(dut.phi_t) <= 1, "two steering phases high");
        check(!(dut.phi_h[0] && dut.phi_h[1]), "both banks sharing");
        check(!(dut.phi_h[0] && dut.phi_r[0]) && !(dut.phi_h[1] && dut.phi_r[1]), "hold and reset of a bank together");
        check(!(dut.phi_h[0] && (dut.phi_t[3:0] != 0)) && !(dut.phi_h[1] && (dut.phi_t[7:4] != 0)),
              "a bank steered while it shares");
        check(!dut.phi_in || dut.phi_t != 0, "input switch tracking with no unit steered");
    end

    // edges against the clock
    realtime release_time;
    realtime first_steer = 0;
    realtime sar_rise = 0;
    realtime rise_edge = 0;
    int      sar_count = 0;

    always @(posedge clk) rise_edge = $realtime;

    always @(posedge dut.phi_t[0]) if (first_steer == 0) first_steer = $realtime;

    always @(posedge sar_sample) sar_rise = $realtime;

    always @(negedge sar_sample) if (sar_rise > 0) begin
        sar_count++;
        check($realtime - sar_rise > 7.4 && $realtime - sar_rise < 7.6, "sar_sample width");
        check($realtime - rise_edge == dut.d, "SAR instant is not a rising clk edge plus d");
    end

    always @(negedge dut.phi_in) if (dut.rst_n)
        check($realtime - rise_edge == dut.d, "sampling edge is not a rising clk edge plus d");

    initial begin
        #(20 * 5 + 0.03);
        pd = 1'b0;
        release_time = $realtime;
        check(dut.rst_n === 1'b0, "rst_n released with pd");
        #(dut.RAIL_RAMP + 0.01);
        check(dut.rst_n === 1'b1, "rst_n not released after the rail ramp");
        @(posedge ready);
        $display("smoke: rst_n release to first phi_t0 %0.2f ns, first phi_t0 to ready %0.2f ns",
                 first_steer - release_time - dut.RAIL_RAMP, $realtime - first_steer);
        check($realtime - first_steer > 34.5 && $realtime - first_steer < 35.5, "ready not 35 ns after the first frame");
        repeat (3) @(negedge sar_sample);
        begin
            real expected;
            expected = 0.97 * 0.2 * 4 * 0.5 / (4 * 0.5 + 0.08);
            $display("smoke: held difference %0.6f V, expected %0.6f V", voutp - voutn, expected);
            check((voutp - voutn - expected) < 1e-6 && (expected - (voutp - voutn)) < 1e-6, "held level");
        end
        pd = 1'b1;
        #50;
        check(ready === 1'b0 && sar_sample === 1'b0 && dut.phi_in === 1'b0 && dut.phi_t === '0, "phases left on in power-down");
        if (errors == 0 && sar_count >= 3) $display("smoke: PASS");
        else $fatal(1, "smoke: %0d errors, %0d SAR instants", errors, sar_count);
        $finish;
    end

endmodule
