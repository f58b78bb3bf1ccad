// Behavioural model of elver_dac: static transfer, output slew and the closed loop's pole.
`include "constants.vams"
`include "disciplines.vams"

module elver_dac(vdd, vss, vref, vline, vset, b7, b6, b5, b4, b3, b2, b1, b0, out);
    inout vdd, vss, vref, vline, vset, b7, b6, b5, b4, b3, b2, b1, b0, out;
    electrical vdd, vss, vref, vline, vset, b7, b6, b5, b4, b3, b2, b1, b0, out;
    electrical y;       // the loop's output behind rout
    electrical dip;     // the ladder's current lost as root and vg follow vsum (1 V is 100 %)
    electrical lift;    // the vg loop's answer to the dip (1 V is 100 %)

    // STATIC TRANSFER
    parameter real offset = 0.0;        // out at code 0 less vref (V)
    parameter real w7 = 0.5;            // bit weights (V)
    parameter real w6 = 0.25;
    parameter real w5 = 0.125;
    parameter real w4 = 0.0625;
    parameter real w3 = 0.03125;
    parameter real w2 = 0.015625;
    parameter real w1 = 0.0078125;
    parameter real w0 = 0.00390625;

    // SLEW AND DOMINANT POLE
    parameter real slew_rise = 1e6 from (0:inf);    // V/s
    parameter real slew_fall = 1e6 from (0:inf);    // V/s
    parameter real tau_zero = 0.5e-6 from (0:inf);  // pole at code 0 (s)
    parameter real tau_full = 0.5e-6 from (0:inf);  // pole at code 255 (s)

    // LADDER BIAS DISTURBANCE
    // the loop's error pulls vsum down, root and vg follow through the units switched to
    // vsum, and the ladder's current dips with the loop's own pole; the vg loop lifts it back
    // and beyond, and the lift decays with tau_bias
    parameter real k_dip = 0.0;                     // per V of loop error, at code 255
    parameter real k_bias = 0.0;                    // per V of loop error, at code 255
    parameter real tau_bias = 2e-6 from (0:inf);    // s

    // PINS AND OUTPUT
    parameter real vpin = 0.02 from (0:inf);    // width of the pins' threshold (V)
    parameter real eslew = 1e-3 from (0:inf);   // error where slew_rise and slew_fall part (V)
    parameter real rout = 1 from (0:inf);       // Ohm

    // current scales of the internal nodes, which hold none of the DAC's charge:
    // 1 mS at y and dip for a pole of 1 us, 1 mS at lift
    localparam real cscale = 1e-9;
    localparam real gscale = 1e-3;

    real threshold, bit7, bit6, bit5, bit4, bit3, bit2, bit1, bit0;
    real span, code, zero, target, share, tau, drive, g, error, rate;

    analog begin
        // CODE PINS
        threshold = 0.5 * V(vdd, vss);
        bit7 = 0.5 * (1 + tanh((V(b7, vss) - threshold) / vpin));
        bit6 = 0.5 * (1 + tanh((V(b6, vss) - threshold) / vpin));
        bit5 = 0.5 * (1 + tanh((V(b5, vss) - threshold) / vpin));
        bit4 = 0.5 * (1 + tanh((V(b4, vss) - threshold) / vpin));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - threshold) / vpin));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - threshold) / vpin));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - threshold) / vpin));
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - threshold) / vpin));

        // STATIC TRANSFER
        // code: the code's part of the output (V)
        span = w7 + w6 + w5 + w4 + w3 + w2 + w1 + w0;
        code = w7 * bit7 + w6 * bit6 + w5 * bit5 + w4 * bit4
             + w3 * bit3 + w2 * bit2 + w1 * bit1 + w0 * bit0;
        zero = V(vref, vss) + offset;
        target = zero + code;
        share = code / span;

        // BIAS ERROR
        // tau d(dip)/dt = k_dip drive - dip, tau_bias d(lift)/dt = k_bias drive - lift
        tau = tau_zero + (tau_full - tau_zero) * share;
        drive = share * (target - V(y, vss));
        I(dip, vss) <+ cscale * (V(dip, vss) - k_dip * drive) / tau;
        I(dip, vss) <+ ddt(cscale * V(dip, vss));
        I(lift, vss) <+ gscale * (V(lift, vss) - k_bias * drive);
        I(lift, vss) <+ ddt(gscale * tau_bias * V(lift, vss));
        g = V(lift, vss) - V(dip, vss);

        // SLEW AND POLE
        // dy/dt = rate tanh(error / (rate tau)): error / tau when small, +-rate when large
        error = target + code * g - V(y, vss);
        rate = 0.5 * (slew_rise + slew_fall) + 0.5 * (slew_rise - slew_fall) * tanh(error / eslew);
        // The millionth of error / tau keeps y's row of the Jacobian from vanishing where a
        // Newton iterate saturates tanh. It moves the small-signal pole by 1 ppm.
        I(y, vss) <+ -cscale * (rate * tanh(error / (rate * tau)) + 1e-6 * error / tau);
        I(y, vss) <+ ddt(cscale * V(y, vss));

        // OUTPUT
        I(out, vss) <+ (V(out, vss) - V(y, vss)) / rout;
    end
endmodule
