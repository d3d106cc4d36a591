module mixer_model #(
    parameter real g_c = 0.0,
    parameter real a3 = 0.0,
    parameter real z_t = 0.0,
    parameter real f_p = 0.0,
    parameter real f_p2 = 0.0,
    parameter real b3 = 0.0,
    parameter real isolation_db = 0.0
) (
    input  logic sample,
    input  real  dt,
    input  real  v,
    input  real  lo,
    output real  v_if,
    output real  rf_lo
);
    localparam real pi = 3.14159265358979323846;
    localparam real v_lo = $sqrt(2.0 * 50.0 * 1e-3);

    real s, i_c, pole, pole2;
    real v_1 = 0.0;
    real v_x = 0.0;

    // Each pole is the step-invariant map of 1 / (1 + j f/f_p). Its magnitude is the analog
    // one with f and f_p each moved by a fraction (2 pi f dt)^2 / 24, about 1e-7 at IF, and it
    // becomes a plain gain of 1 for a pole beyond the sample rate, where the bilinear map
    // cannot be prewarped.
    always @(posedge sample) begin
        s = 2.0 * lo;
        i_c = g_c * s * (v + a3 * v ** 3);

        pole = $exp(-2.0 * pi * f_p * dt);
        pole2 = $exp(-2.0 * pi * f_p2 * dt);
        v_1 = pole * v_1 + (1.0 - pole) * z_t * i_c;
        v_x = pole2 * v_x + (1.0 - pole2) * v_1;
        v_if = v_x + b3 * v_x ** 3;

        rf_lo = v_lo * 10.0 ** (-isolation_db / 20.0) * lo;
    end
endmodule
