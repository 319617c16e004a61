// ----------------------------------------------------------------------------
// shavix_model_tb.sv    sine or DC drive and bitstream record
// ----------------------------------------------------------------------------

// Parameters are set at compile time (iverilog -Pshavix_model_tb.NAME=VALUE)
// and the bitstream file at run time (vvp ... +bits=FILE).
module shavix_model_tb #(
    parameter real DC        = 0.0,
    parameter real AMPLITUDE = 0.0,
    parameter real CYCLES    = 7.0,
    parameter int  CLOCKS    = 65536,
    parameter real B1        = 0.5,
    parameter real B2        = 0.5,
    parameter real W0        = 1.0,
    parameter real W1        = 4.0,
    parameter real W2        = 4.0,
    parameter real VFS       = 1.2,
    parameter real GAIN1     = 1e12,
    parameter real FALL1     = 0.0,
    parameter real SWING1    = 1.0,
    parameter real GAIN2     = 1e12,
    parameter real FALL2     = 0.0,
    parameter real SWING2    = 1.0,
    parameter real SETTLE    = 1.0,
    parameter real SLEW      = 0.0,
    parameter real KTC_RMS   = 0.0,
    parameter real OTA_RMS   = 0.0,
    parameter real OFFSET    = 0.0,
    parameter real HYST      = 0.0,
    parameter int  SEED      = 1
);

    localparam real PI   = 3.14159265358979323846;
    localparam real STEP = 2.0 * PI * CYCLES / CLOCKS;

    bit    clock = 1'b0;
    bit    reset = 1'b1;
    real   x     = 0.0;
    bit    y;
    real   v1, v2;
    real   peak_v1 = 0.0;
    real   peak_v2 = 0.0;
    string path;
    int    file;

    shavix_model #(
        .B1(B1), .B2(B2), .W0(W0), .W1(W1), .W2(W2), .VFS(VFS),
        .GAIN1(GAIN1), .FALL1(FALL1), .SWING1(SWING1),
        .GAIN2(GAIN2), .FALL2(FALL2), .SWING2(SWING2), .SETTLE(SETTLE), .SLEW(SLEW),
        .KTC_RMS(KTC_RMS), .OTA_RMS(OTA_RMS), .OFFSET(OFFSET), .HYST(HYST), .SEED(SEED)
    ) model (
        .clock(clock), .reset(reset), .x(x), .y(y), .v1(v1), .v2(v2)
    );

    // Largest magnitude so far
    function automatic real peak(input real so_far, input real v);
        real size;
        size = v < 0.0 ? -v : v;
        return size > so_far ? size : so_far;
    endfunction

    task automatic tick();
        #5 clock = 1'b1;
        #5 clock = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("bits=%s", path)) begin
            $fatal(1, "no +bits=FILE");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "cannot write %s", path);
        end

        // Reset
        repeat (2) tick();
        reset = 1'b0;

        // Drive and record
        for (int n = 0; n < CLOCKS; n++) begin
            x = DC + AMPLITUDE * $sin(STEP * n);
            tick();
            $fdisplay(file, "%0d", y ? 1 : -1);
            peak_v1 = peak(peak_v1, v1);
            peak_v2 = peak(peak_v2, v2);
        end

        $fclose(file);
        $display("peak_v1 %.9e", peak_v1);
        $display("peak_v2 %.9e", peak_v2);
        $display("clocks %0d", CLOCKS);
        $finish;
    end

endmodule
