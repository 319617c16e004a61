// ----------------------------------------------------------------------------
// shavix_model_tb.sv    drive, replay and bitstream record
// ----------------------------------------------------------------------------

// Parameters are set at compile time (iverilog -Pshavix_model_tb.NAME=VALUE),
// the files, seed and start phase at run time (vvp ... +bits=FILE +seed=N
// +phase=RADIANS). +trace=FILE records each clock's x, v1, v2 and bit. With
// +states=FILE the model replays one clock a line of a file in that form,
// and +next=FILE receives its v1 and v2 after each.
module shavix_model_tb #(
    parameter real DC           = 0.0,
    parameter real AMPLITUDE    = 0.0,
    parameter real CYCLES       = 7.0,
    parameter int  CLOCKS       = 65536,
    parameter real B1           = 0.5,
    parameter real B2           = 0.5,
    parameter real W0           = 1.0,
    parameter real W1           = 4.0,
    parameter real W2           = 4.0,
    parameter real VFS          = 1.2,
    parameter real GAIN1        = 1e12,
    parameter real FALL1        = 0.0,
    parameter real SWING1       = 1.0,
    parameter real GAIN2        = 1e12,
    parameter real FALL2        = 0.0,
    parameter real SWING2       = 1.0,
    parameter real SAMPLE_HIGH0 = 0.0,
    parameter real SAMPLE_HIGH1 = 0.0,
    parameter real SAMPLE_HIGH2 = 0.0,
    parameter real SAMPLE_HIGH3 = 0.0,
    parameter real SAMPLE_LOW0  = 0.0,
    parameter real SAMPLE_LOW1  = 0.0,
    parameter real SAMPLE_LOW2  = 0.0,
    parameter real SAMPLE_LOW3  = 0.0,
    parameter real STEP_OFFSET  = 0.0,
    parameter real STEP_LEVEL   = 0.0,
    parameter real SETTLE       = 1.0,
    parameter real BEND         = 0.0,
    parameter real SLEW         = 0.0,
    parameter real KTC_RMS      = 0.0,
    parameter real OTA_RMS      = 0.0,
    parameter real OFFSET       = 0.0,
    parameter real HYST         = 0.0,
    parameter real DITHER_RMS   = 0.0
);

    localparam real PI   = 3.14159265358979323846;
    localparam real STEP = 2.0 * PI * CYCLES / CLOCKS;

    bit              clock  = 1'b0;
    bit              reset  = 1'b1;
    bit              replay = 1'b0;
    longint unsigned seed   = 1;
    real             phase  = 0.0;
    real             x      = 0.0;
    real             v1_in  = 0.0;
    real             v2_in  = 0.0;
    bit              y_in   = 1'b0;
    bit              y;
    real             v1, v2;
    real             peak_v1 = 0.0;
    real             peak_v2 = 0.0;
    real             before_v1, before_v2;
    string           path, states, next, trace;
    int              file, trace_file;

    shavix_model #(
        .B1(B1), .B2(B2), .W0(W0), .W1(W1), .W2(W2), .VFS(VFS),
        .GAIN1(GAIN1), .FALL1(FALL1), .SWING1(SWING1),
        .GAIN2(GAIN2), .FALL2(FALL2), .SWING2(SWING2),
        .SAMPLE_HIGH0(SAMPLE_HIGH0), .SAMPLE_HIGH1(SAMPLE_HIGH1),
        .SAMPLE_HIGH2(SAMPLE_HIGH2), .SAMPLE_HIGH3(SAMPLE_HIGH3),
        .SAMPLE_LOW0(SAMPLE_LOW0), .SAMPLE_LOW1(SAMPLE_LOW1),
        .SAMPLE_LOW2(SAMPLE_LOW2), .SAMPLE_LOW3(SAMPLE_LOW3),
        .STEP_OFFSET(STEP_OFFSET), .STEP_LEVEL(STEP_LEVEL), .SETTLE(SETTLE), .BEND(BEND),
        .SLEW(SLEW),
        .KTC_RMS(KTC_RMS), .OTA_RMS(OTA_RMS), .OFFSET(OFFSET), .HYST(HYST),
        .DITHER_RMS(DITHER_RMS)
    ) model (
        .clock(clock), .reset(reset), .seed(seed), .x(x),
        .replay(replay), .v1_in(v1_in), .v2_in(v2_in), .y_in(y_in),
        .y(y), .v1(v1), .v2(v2)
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

    // One clock a line of the states file, the model's next state a line
    task automatic replay_states();
        int  input_file, count, bit_value;
        real value_x, value_v1, value_v2;

        input_file = $fopen(states, "r");
        if (input_file == 0) begin
            $fatal(1, "cannot read %s", states);
        end
        file = $fopen(next, "w");
        if (file == 0) begin
            $fatal(1, "cannot write %s", next);
        end
        replay = 1'b1;
        count  = 0;
        while (!$feof(input_file)) begin
            if ($fscanf(input_file, "%f %f %f %d\n", value_x, value_v1, value_v2, bit_value) != 4) begin
                $fatal(1, "%s: line %0d is not x v1 v2 y", states, count + 1);
            end
            if (bit_value != 1 && bit_value != -1) begin
                $fatal(1, "%s: line %0d: bit %0d", states, count + 1, bit_value);
            end
            x     = value_x;
            v1_in = value_v1;
            v2_in = value_v2;
            y_in  = bit_value == 1;
            tick();
            $fdisplay(file, "%.12e %.12e", v1, v2);
            count++;
        end
        $fclose(input_file);
        $fclose(file);
        $display("clocks %0d", count);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("phase=%f", phase));

        // Reset
        repeat (2) tick();
        reset = 1'b0;

        if ($value$plusargs("states=%s", states)) begin
            if (!$value$plusargs("next=%s", next)) begin
                $fatal(1, "no +next=FILE");
            end
            replay_states();
            $finish;
        end

        if (!$value$plusargs("bits=%s", path)) begin
            $fatal(1, "no +bits=FILE");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "cannot write %s", path);
        end

        trace_file = 0;
        if ($value$plusargs("trace=%s", trace)) begin
            trace_file = $fopen(trace, "w");
            if (trace_file == 0) begin
                $fatal(1, "cannot write %s", trace);
            end
        end

        // Drive and record
        for (int n = 0; n < CLOCKS; n++) begin
            x         = DC + AMPLITUDE * $sin(STEP * n + phase);
            before_v1 = v1;
            before_v2 = v2;
            tick();
            $fdisplay(file, "%0d", y ? 1 : -1);
            if (trace_file != 0) begin
                $fdisplay(trace_file, "%.12e %.12e %.12e %0d", x, before_v1, before_v2, y ? 1 : -1);
            end
            peak_v1 = peak(peak_v1, v1);
            peak_v2 = peak(peak_v2, v2);
        end

        $fclose(file);
        if (trace_file != 0) begin
            $fclose(trace_file);
        end
        $display("peak_v1 %.9e", peak_v1);
        $display("peak_v2 %.9e", peak_v2);
        $display("clocks %0d", CLOCKS);
        $finish;
    end

endmodule
