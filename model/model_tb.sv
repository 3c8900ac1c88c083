`timescale 1ns / 1ps
// Runs agas_model on the model bench's two-tone stimulus and writes its clock, sampling and SAR events

// Icarus 13 cannot pass a parameter on to a string parameter, so the file names come as macros
// (iverilog -DMODEL_PARAMETERS='"file"' and so on).
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif
`ifndef STIMULUS
`define STIMULUS "stimulus.txt"
`endif
`ifndef RECORD
`define RECORD "model_record.txt"
`endif
`ifndef SEED
`define SEED 1
`endif

module model_tb;

    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real  vinp;
    real  vinn;
    real  voutp;
    real  voutn;
    logic sar_sample;
    logic ready;

    agas_model #(.PARAMETERS(`MODEL_PARAMETERS), .SEED(`SEED)) dut (
        .clk       (clk),
        .pd        (pd),
        .vinp      (vinp),
        .vinn      (vinn),
        .voutp     (voutp),
        .voutn     (voutn),
        .sar_sample(sar_sample),
        .ready     (ready)
    );

    function automatic real lookup(input string name);
        int    file;
        string key;
        real   value;
        file = $fopen(`STIMULUS, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open the stimulus file %s", `STIMULUS);
        while (!$feof(file))
            if ($fscanf(file, "%s %f\n", key, value) == 2 && key == name) begin
                $fclose(file);
                return value;
            end
        $fclose(file);
        $fatal(1, "model_tb: %s has no value for %s", `STIMULUS, name);
        return 0.0;
    endfunction

    real    vcm;
    real    tone_frequency[2];
    real    tone_amplitude[2];
    real    tone_phase[2];
    real    release_ns;
    integer outputs;
    integer file;

    // differential source in volts at a time in ns, both sides about vcm
    function automatic real source(input real time_ns);
        real value = 0.0;
        for (int tone = 0; tone < 2; tone++)
            value += tone_amplitude[tone] * $sin(2 * PI * tone_frequency[tone] * time_ns * 1e-9 + tone_phase[tone]);
        return value;
    endfunction

    // The model reads its input only as phi_in falls, a delay d after the rising clk edge, so the
    // source is set to its value at that instant on every rising edge.
    always @(posedge clk) begin
        real value;
        value = source($realtime + dut.d);
        vinp = vcm + value;
        vinn = vcm - value;
        $fdisplay(file, "clk %.6e %.6e %.9e", $realtime * 1e-9, ($realtime + dut.d) * 1e-9, 2 * value);
    end

    always @(negedge dut.phi_in) if (dut.rst_n === 1'b1)
        $fdisplay(file, "in %.6e", $realtime * 1e-9);

    integer counted = 0;

    always @(negedge sar_sample) if (dut.rst_n === 1'b1) begin
        $fdisplay(file, "sar %.6e %.9e %0d", $realtime * 1e-9, voutp - voutn, ready === 1'b1);
        if (ready === 1'b1) counted++;
    end

    // clock rising through vdd/2 at 50 ps plus n periods, as the bench fixture's
    initial begin
        vcm = lookup("vcm");
        tone_frequency[0] = lookup("pass_frequency");
        tone_amplitude[0] = lookup("pass_amplitude");
        tone_phase[0] = lookup("pass_phase_degrees") * PI / 180;
        tone_frequency[1] = lookup("alias_frequency");
        tone_amplitude[1] = lookup("alias_amplitude");
        tone_phase[1] = lookup("alias_phase_degrees") * PI / 180;
        release_ns = lookup("pd_release") * 1e9;
        outputs = $rtoi(lookup("outputs"));
        vinp = vcm;
        vinn = vcm;
        file = $fopen(`RECORD, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", `RECORD);
        #0.05;
        forever begin
            clk = 1'b1;
            #2.5 clk = 1'b0;
            #2.5;
        end
    end

    initial begin
        #(release_ns + 0.05);
        pd = 1'b0;
        wait (counted >= outputs);
        #1;
        $fclose(file);
        $finish;
    end

endmodule
