// ----------------------------------------------------------------------------
// shavix_model.sv    real-number model of the Shavix loop
// ----------------------------------------------------------------------------

module shavix_model #(
    parameter real B1      = 0.5,
    parameter real B2      = 0.5,
    parameter real W0      = 1.0,
    parameter real W1      = 4.0,
    parameter real W2      = 4.0,
    parameter real VFS     = 1.2,
    parameter real GAIN1   = 1e12,
    parameter real FALL1   = 0.0,
    parameter real SWING1  = 1.0,
    parameter real GAIN2   = 1e12,
    parameter real FALL2   = 0.0,
    parameter real SWING2  = 1.0,
    parameter real SETTLE  = 1.0,
    parameter real SLEW    = 0.0,
    parameter real KTC_RMS = 0.0,
    parameter real OTA_RMS = 0.0,
    parameter real OFFSET  = 0.0,
    parameter real HYST    = 0.0,
    parameter int  SEED    = 1
) (
    input  bit  clock,
    input  bit  reset,
    input  real x,
    output bit  y,
    output real v1,
    output real v2
);

    localparam real             PI     = 3.14159265358979323846;
    localparam real             WORD   = 4294967296.0;
    localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;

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

    longint unsigned counter;

    always @(posedge clock) begin : step
        longint unsigned draw;
        real             radius, angle, ktc, ota, threshold, u, d;
        bit              decision;

        if (reset) begin
            v1      <= 0.0;
            v2      <= 0.0;
            y       <= 1'b1;
            counter <= mix(64'(SEED));
        end else begin
            // Noise samples
            // One 64-bit draw a clock gives two uniforms of 32 bits, and the
            // two Box-Muller outputs are the independent kTC and OTA samples.
            // A single draw keeps a 65536-clock run near one second in vvp.
            draw    = mix(counter);
            radius  = $sqrt(-2.0 * $ln((real'(draw[63:32]) + 1.0) / WORD));
            angle   = 2.0 * PI * real'(draw[31:0]) / WORD;
            ktc     = KTC_RMS * radius * $cos(angle);
            ota     = OTA_RMS * radius * $sin(angle);
            counter <= counter + GOLDEN;

            // Comparator
            threshold = OFFSET - level(y) * HYST / 2.0;
            decision  = W0 * x + W1 * v1 + W2 * v2 - threshold >= 0.0;

            // Integrators
            u  = x + ktc + ota - level(decision) * VFS;
            d  = B1 * u;
            v1 <= v1 * (1.0 - B1 / gain(v1, GAIN1, FALL1, SWING1)) + d * (SETTLE - SLEW * d * d);
            v2 <= v2 * (1.0 - B2 / gain(v2, GAIN2, FALL2, SWING2)) + B2 * v1;
            y  <= decision;
        end
    end

endmodule
