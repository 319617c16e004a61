// ----------------------------------------------------------------------------
// shavix_model.sv    real-number model of the Shavix loop
// ----------------------------------------------------------------------------

module shavix_model #(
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
) (
    input  bit              clock,
    input  bit              reset,
    input  longint unsigned seed,
    input  real             x,
    input  bit              replay,
    input  real             v1_in,
    input  real             v2_in,
    input  bit              y_in,
    output bit              y,
    output real             v1,
    output real             v2
);

    localparam real             PI     = 3.14159265358979323846;
    localparam real             WORD   = 4294967296.0;
    localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;
    localparam longint unsigned STREAM = 64'hD1B54A32D192ED03;

    // +1 or -1
    function automatic real level(input bit decision);
        return decision ? 1.0 : -1.0;
    endfunction

    // splitmix64 output
    function automatic longint unsigned mix(input longint unsigned value);
        longint unsigned z;
        z = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // Box-Muller radius and angle from the two halves of a 64-bit draw
    function automatic real radius(input int unsigned upper);
        return $sqrt(-2.0 * $ln((real'(upper) + 1.0) / WORD));
    endfunction

    function automatic real angle(input int unsigned lower);
        return 2.0 * PI * real'(lower) / WORD;
    endfunction

    // OTA gain at an output swing
    // The gain is held at a thousandth of its peak, and never below 1, so the
    // leak term B/A stays bounded where the fall would take the gain to zero.
    function automatic real gain(input real v, input real peak, input real fall,
                                 input real swing);
        real floor, value;
        floor = peak / 1000.0 > 1.0 ? peak / 1000.0 : 1.0;
        value = peak * (1.0 - fall * (v / swing) ** 2);
        return value > floor ? value : floor;
    endfunction

    // Error of the voltage that Cs1 holds at the end of p1, after the DAC
    // level of the clock before
    function automatic real sampling_error(input real v, input bit last);
        if (last) begin
            return SAMPLE_HIGH0 + v * (SAMPLE_HIGH1 + v * (SAMPLE_HIGH2 + v * SAMPLE_HIGH3));
        end
        return SAMPLE_LOW0 + v * (SAMPLE_LOW1 + v * (SAMPLE_LOW2 + v * SAMPLE_LOW3));
    endfunction

    // Change of v1 in p2 for the ideal step d and the DAC level
    function automatic real transfer(input real d, input bit decision);
        return STEP_OFFSET + STEP_LEVEL * level(decision) + d * (SETTLE + d * (BEND - SLEW * d));
    endfunction

    longint unsigned counter;

    always @(posedge clock) begin : step
        longint unsigned thermal, spare;
        real             ktc, ota, dither, threshold, s1, s2, u;
        bit              decision;

        if (reset) begin
            v1      <= 0.0;
            v2      <= 0.0;
            y       <= 1'b1;
            counter <= mix(seed);
        end else begin
            // Noise samples
            // The two Box-Muller outputs of one draw are the kTC and OTA
            // samples, and the dither has a stream of its own, so a run
            // with other parameters and the same seed sees the same noise.
            thermal = mix(counter);
            spare   = mix(counter ^ STREAM);
            ktc     = KTC_RMS * radius(thermal[63:32]) * $cos(angle(thermal[31:0]));
            ota     = OTA_RMS * radius(thermal[63:32]) * $sin(angle(thermal[31:0]));
            dither  = DITHER_RMS * radius(spare[63:32]) * $cos(angle(spare[31:0]));
            counter <= counter + GOLDEN;

            // State in force
            // A replayed clock starts from the given state and bit; y still
            // holds the bit of the clock before.
            s1 = replay ? v1_in : v1;
            s2 = replay ? v2_in : v2;

            // Comparator
            threshold = OFFSET - level(y) * HYST / 2.0;
            decision  = replay ? y_in : W0 * x + W1 * s1 + W2 * s2 + dither - threshold >= 0.0;

            // Integrators
            u  = x + sampling_error(x, y) + ktc + ota - level(decision) * VFS;
            v1 <= s1 * (1.0 - B1 / gain(s1, GAIN1, FALL1, SWING1)) + transfer(B1 * u, decision);
            v2 <= s2 * (1.0 - B2 / gain(s2, GAIN2, FALL2, SWING2)) + B2 * s1;
            y  <= decision;
        end
    end

endmodule
