// BEICOR behavioural model: vref against temperature, range, trim code and supply

`include "disciplines.vams"
`include "constants.vams"

module beicor(vdd, vss, vref, range_high, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, vref, range_high, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, vref, range_high, trim4, trim3, trim2, trim1, trim0;
    electrical follow;

    // structure: resistors, mirror units and Q4's area
    parameter real r_ref = 565697 from (0:inf);
    parameter real k_low = 0.5 from (0:1);
    parameter real r2 = 1163668.2 from (0:inf);
    parameter real r_nl = 668551 from (0:inf);
    parameter real r1_base = 251055.9 from (0:inf);
    parameter real r1_segment = 1630.31 from [0:inf);
    parameter real m_p = 2 from (0:inf);
    parameter real m_v = 1 from (0:inf);
    parameter real n_copy = 8 from (0:inf);
    parameter real p = 3.375 from (0:inf);
    parameter real feed_p = 1 from [0:inf);
    parameter real feed_v = 0.5 from [0:inf);

    // Vbe3 at the reference code, and the pair's dVbe as a multiple of VT ln 8
    parameter real t_ref = 300.15 from (0:inf);
    parameter integer code_ref = 16 from [0:31];
    parameter real vg0 = 1.0041631;
    parameter real eta = 2.6418564;
    parameter real vbe3_ref = 0.56768178 from (0:inf);
    parameter real pair0 = 1.0237928 from (0:inf);
    parameter real pair1 = 0.00016886501;
    parameter real pair2 = 1.7128319e-08;

    // amplifier offsets, o0 + o1 dT + o2 dT^2 with dT = T - t_ref
    parameter real a1_o0 = 3.1326049e-05;
    parameter real a1_o1 = -2.3973605e-07;
    parameter real a1_o2 = -1.8641793e-10;
    parameter real a2_o0 = -2.7463196e-05;
    parameter real a2_o1 = 1.8524937e-07;
    parameter real a2_o2 = -6.9119573e-10;
    parameter real a3_o0 = -0.00018427086;
    parameter real a3_o1 = -2.1689504e-06;
    parameter real a3_o2 = -1.0961679e-07;

    // supply and buffer
    parameter real vdd_ref = 1.2 from (0:inf);
    parameter real line = -0.00043691362;
    parameter real buffer_high_o0 = 5.7195202e-05;
    parameter real buffer_high_o1 = 1.7273707e-07;
    parameter real buffer_high_o2 = -4.1822338e-11;
    parameter real buffer_low_o0 = 5.1594348e-05;
    parameter real buffer_low_o1 = 4.7608699e-07;
    parameter real buffer_low_o2 = 9.2347405e-09;
    parameter real buffer_high_i0 = 2.119502e-10;
    parameter real buffer_high_i1 = 6.3976779e-13;
    parameter real buffer_high_i2 = -8.4931069e-16;
    parameter real buffer_low_i0 = 2.1537298e-10;
    parameter real buffer_low_i1 = 6.5671103e-13;
    parameter real buffer_low_i2 = -7.8138362e-16;
    parameter real r_out = 118 from (0:inf);
    parameter real f_bw = 32951.192 from (0:inf);

    real half, code, high, kelvin, dt, vt, r1, r1_ref, dvbe, vbe3, i_p, i_v, feed, i_nl;
    real i_in, top, sense, offset;
    integer k;

    analog begin
        // range and code from the pins against half the supply
        half = 0.5 * V(vdd, vss);
        high = V(range_high, vss) > half ? 1 : 0;
        code = (V(trim0, vss) > half ? 1 : 0) + (V(trim1, vss) > half ? 2 : 0)
             + (V(trim2, vss) > half ? 4 : 0) + (V(trim3, vss) > half ? 8 : 0)
             + (V(trim4, vss) > half ? 16 : 0);

        kelvin = $temperature;
        dt = kelvin - t_ref;
        vt = `P_K * kelvin / `P_Q;

        // PTAT leg: dVbe plus A1's offset across R1 from the selected tap
        r1 = r1_base + (31 - code) * r1_segment;
        r1_ref = r1_base + (31 - code_ref) * r1_segment;
        dvbe = vt * ln(8.0) * (pair0 + pair1 * dt + pair2 * dt * dt);
        i_p = (dvbe + a1_o0 + a1_o1 * dt + a1_o2 * dt * dt) / r1;

        // Vbe leg: Q3 sits on one PTAT unit, so its Vbe follows the code
        vbe3 = vg0 - (vg0 - vbe3_ref) * kelvin / t_ref - (eta - 1) * vt * ln(kelvin / t_ref)
             + vt * ln(r1_ref / r1);
        i_v = (vbe3 - (a2_o0 + a2_o1 * dt + a2_o2 * dt * dt)) / r2;

        // curvature cell: Q4 carries its feed and the current in R_NL itself
        feed = feed_p * i_p + feed_v * i_v;
        i_nl = 0;
        for (k = 0; k < 10; k = k + 1)
            i_nl = (vt * ln(p * i_p / (feed + i_nl)) - (a3_o0 + a3_o1 * dt + a3_o2 * dt * dt)) / r_nl;

        // The buffer's input current flows into the selected tap and from there through the
        // lower part of R_ref, so it adds to the sum in either range.
        if (high > 0.5) begin
            i_in = buffer_high_i0 + buffer_high_i1 * dt + buffer_high_i2 * dt * dt;
            offset = buffer_high_o0 + buffer_high_o1 * dt + buffer_high_o2 * dt * dt;
        end else begin
            i_in = buffer_low_i0 + buffer_low_i1 * dt + buffer_low_i2 * dt * dt;
            offset = buffer_low_o0 + buffer_low_o1 * dt + buffer_low_o2 * dt * dt;
        end
        top = r_ref * (m_p * i_p + m_v * i_v - i_nl / n_copy + i_in) * (1 + line * (V(vdd, vss) - vdd_ref));
        sense = high > 0.5 ? top : k_low * top;

        // buffer: one pole, then its output resistance
        I(follow, vss) <+ V(follow, vss) - (sense + offset);
        I(follow, vss) <+ ddt(V(follow, vss)) / (2 * `M_PI * f_bw);
        I(vref, vss) <+ (V(vref, vss) - V(follow, vss)) / r_out;
    end
endmodule
