// junctionref static model

`include "constants.vams"
`include "disciplines.vams"

module junctionref(vref, ibias, code, xy, gnd);
    inout vref, ibias, code, xy, gnd;
    electrical vref, ibias, code, xy, gnd;

    // core, from the core's own run with forced branch currents
    parameter real tnom = 27.0;              // C
    parameter real i0 = 5e-6;                // A, branch current of the VBE figures
    parameter real nf = 1.0;                 // PNP ideality
    parameter real vbe3_0 = 0.65;            // V, VBE of Q3 at i0 and tnom
    parameter real vg0 = 1.17;               // V, extrapolated bandgap of the VBE fit
    parameter real eta = 3.5;                // VBE curvature, (eta - alpha) VT ln(T/T0)
    parameter real dvbe_0 = 0.0538;          // V, VBE of Q1 less VBE of Q2 at tnom
    parameter real dvbe_t1 = 0.0;            // 1/K, departure of dVBE from PTAT
    parameter real dvbe_t2 = 0.0;            // 1/K2
    // R1's law is the curvature correction's term: its head-rich segments
    // give it a smaller temperature coefficient than R2's, fitted per corner.
    parameter real r1_0 = 10.7e3;            // Ohm
    parameter real r1_t1 = 0.0;              // 1/K
    parameter real r1_t2 = 0.0;              // 1/K2
    parameter real r2_0 = 100e3;             // Ohm
    parameter real r2_t1 = 0.0;              // 1/K
    parameter real r2_t2 = 0.0;              // 1/K2

    // amplifier in the loop, x - y that it settles at
    parameter real null_0 = 0.0;             // V at mid code and tnom
    parameter real null_t1 = 0.0;            // V/K
    parameter real null_t2 = 0.0;            // V/K2
    parameter real step_0 = -0.7e-3;         // V per code at tnom
    parameter real step_t1 = 0.0;            // 1/K
    parameter real step_t2 = 0.0;            // 1/K2
    parameter real step_k2 = 0.0;            // per code, shape of the trim curve
    parameter real step_k3 = 0.0;            // per code squared

    // amplifier at the held point, as the comparator sees it during calibration
    parameter real held_0 = 0.0;             // V at mid code, half step included
    parameter real held_step = -0.7e-3;      // V per code
    parameter real held_k2 = 0.0;
    parameter real held_k3 = 0.0;

    // one part's mismatch
    parameter real offset = 0.0;             // V, added to every null
    parameter real offset_held = 0.0;        // V, added to the held null only
    parameter real offset_t1 = 0.0;          // V/K, its drift
    parameter real trim_gain = 0.0;          // relative error of the trim step

    // code, or -1 for the one that calibration settles at
    parameter integer code_set = -1 from [-1:63];

    real t, dt, vt;
    real vbe3, dvbe, r1, r2, ibranch;
    real u, shape, slope, held, vnull, cal;
    integer k, settled, used;

    analog begin
        t = $temperature;
        dt = t - (tnom + `P_CELSIUS0);
        vt = `P_K * t / `P_Q;

        // Find the code where the held null crosses zero
        // Each trial of the search is taken at code minus one half, so the
        // settled code is the floor of the crossing, clamped to the DAC.
        u = -(held_0 + offset + offset_held) / (held_step * (1 + trim_gain));
        for (k = 0; k < 4; k = k + 1) begin
            held = held_0 + offset + offset_held + held_step * (1 + trim_gain) * (u + held_k2 * u * u + held_k3 * u * u * u);
            slope = held_step * (1 + trim_gain) * (1 + 2 * held_k2 * u + 3 * held_k3 * u * u);
            u = u - held / slope;
        end
        cal = floor(32 + u);
        settled = cal < 0 ? 0 : (cal > 63 ? 63 : cal);
        used = code_set >= 0 ? code_set : settled;

        // Offset that the loop settles at with that code
        u = used - 32;
        shape = u + step_k2 * u * u + step_k3 * u * u * u;
        vnull = null_0 + null_t1 * dt + null_t2 * dt * dt + offset + offset_t1 * dt
            + step_0 * (1 + step_t1 * dt + step_t2 * dt * dt) * (1 + trim_gain) * shape;

        // Core
        // The loop holds x - y at vnull, so R1 sees dVBE less vnull, and Q3
        // carries the same current as Q1.
        dvbe = dvbe_0 * t / (tnom + `P_CELSIUS0) * (1 + dvbe_t1 * dt + dvbe_t2 * dt * dt);
        r1 = r1_0 * (1 + r1_t1 * dt + r1_t2 * dt * dt);
        r2 = r2_0 * (1 + r2_t1 * dt + r2_t2 * dt * dt);
        ibranch = (dvbe - vnull) / r1;
        vbe3 = vg0 + t / (tnom + `P_CELSIUS0) * (vbe3_0 - vg0) - eta * vt * ln(t / (tnom + `P_CELSIUS0))
            + nf * vt * ln(ibranch / i0);

        V(vref, gnd) <+ vbe3 + ibranch * r2;
        I(ibias, gnd) <+ ibranch;
        V(code, gnd) <+ used;
        V(xy, gnd) <+ vnull;
    end
endmodule
