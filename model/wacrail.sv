`timescale 1ns / 1ps

// Defaults are the typical corner as printed by the model bench, bench/model.tcl,
// at 27 C and 1.8 V. That bench prints the set for any corner.
module wacrail #(
    // load and integration step
    parameter real CLOAD = 100e-12,
    parameter real STEP_NS = 0.5,

    // bias start and soft-start
    parameter real VIN_START = 1.278,
    parameter real TAU_SS = 3.312e-6,

    // first stage: pair, mirror diode at x, output node v1
    parameter real VOS = -1.402e-3,
    parameter real GM1 = 38.84e-6,
    parameter real ITAIL = 4.846e-6,
    parameter real R1 = 1.140e6,
    parameter real C1 = 0.1328e-12,
    parameter real V1Q = 0.6197,
    parameter real GMFB = 83.55e-6,
    parameter real CX = 0.6957e-12,
    parameter real IMIRROR = 3.665e-6,

    // compensation
    parameter real CM1 = 2.367e-12,
    parameter real RM1 = 7187.0,
    parameter real CM2 = 2.184e-12,

    // second stage and feedforward device
    parameter real GM2 = 257.0e-6,
    parameter real R2 = 238.1e3,
    parameter real C2 = 0.7889e-12,
    parameter real I2 = 11.62e-6,
    parameter real I5MAX = 6.388e-3,
    parameter real VSG2 = 0.7780,
    parameter real GM7 = 60.98e-6,
    parameter real I7Q = 2.724e-6,

    // pass device
    parameter real IS = 0.8314e-3,
    parameter real VT = 0.7869,
    parameter real N = 1.835,
    parameter real LAMBDA = 0.3057,
    parameter real THETA = 0.2943,
    parameter real SIGMA = 0.1092,
    parameter real M = 1.273,
    parameter real TEMP = 27.0,

    // output node and divider
    parameter real COUT = 0.3740e-12,
    parameter real BETA = 0.5,
    parameter real GDIV = 3.232e-6
) (
    input  real vin,
    input  real vref,
    input  real iload,
    output real vout
);

    localparam real DT = STEP_NS * 1e-9;
    localparam real UT = 8.617333262e-5 * (TEMP + 273.15);

    // states
    real rs = 0.0;
    real v1 = V1Q;
    real x = 0.0;
    real vcm1 = 0.0;
    real v2 = 0.0;
    real vo = 0.0;

    // branch currents of one step
    real vd, id, imirror, i1, i2, i5, i7, im1, ipass, inx, ino, dx, dvo, det;
    logic enabled = 1'b0;

    function automatic real softplus(input real value);
        softplus = value > 0.0 ? value + $ln(1.0 + $exp(-value)) : $ln(1.0 + $exp(value));
    endfunction

    function automatic real pass_current(input real vsg, input real vsd);
        real threshold, forward, reverse;
        threshold = VT - SIGMA * vsd;
        forward = softplus((vsg - threshold) / (2.0 * N * UT));
        reverse = softplus((vsg - threshold - M * vsd) / (2.0 * N * UT));
        pass_current = IS * (forward * forward - reverse * reverse) * (1.0 + LAMBDA * vsd)
                       / (1.0 + THETA * 2.0 * N * UT * forward);
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        clamp = value < low ? low : (value > high ? high : value);
    endfunction

    initial vout = 0.0;

    always #(STEP_NS) begin
        enabled = vin >= VIN_START;
        ipass = pass_current(vin - v2, vin - vo);

        if (!enabled) begin
            // bias off: soft-start held discharged, pass gate at the input
            rs = 0.0;
            v1 = V1Q;
            x = 0.0;
            v2 = vin;
            vcm1 = V1Q - vin;
            vo = vo + DT * (ipass - iload - GDIV * vo) / (CLOAD + COUT + CM2);
        end else begin
            // pair, slew-limited by its tail
            vd = rs + VOS - BETA * vo;
            id = 0.5 * ITAIL * $tanh(GM1 * vd / ITAIL);

            // mirror diode and feedforward device, neither below zero
            imirror = IMIRROR + GMFB * x;
            if (imirror < 0.0) imirror = 0.0;
            i7 = I7Q + GM7 * x;
            if (i7 < 0.0) i7 = 0.0;

            // second stage, sourcing I2 at most
            i5 = clamp(I2 + GM2 * (v1 - V1Q), 0.0, I5MAX);
            i1 = IMIRROR + id - imirror - (v1 - V1Q) / R1;
            i2 = I2 - i5 - (v2 - (vin - VSG2)) / R2;

            // The Cm1 branch is taken at the end of the step, because Rm1 with the small
            // C1 gives a time constant near 1 ns, where a forward step turns unstable.
            im1 = (v1 - vcm1 - v2 + DT * (i1 / C1 - i2 / C2))
                  / (RM1 + DT * (1.0 / C1 + 1.0 / CM1 + 1.0 / C2));

            // x and vout share Cm2
            inx = IMIRROR - id - imirror;
            ino = ipass - iload - GDIV * vo - i7;
            det = (CX + CM2) * (CLOAD + COUT + CM2) - CM2 * CM2;
            dx = ((CLOAD + COUT + CM2) * inx + CM2 * ino) / det;
            dvo = (CM2 * inx + (CX + CM2) * ino) / det;

            rs = rs + DT * (vref - rs) / TAU_SS;
            v1 = v1 + DT * (i1 - im1) / C1;
            v2 = v2 + DT * (i2 + im1) / C2;
            vcm1 = vcm1 + DT * im1 / CM1;
            x = x + DT * dx;
            vo = vo + DT * dvo;
            v2 = clamp(v2, 0.0, vin);
        end

        // a logic load draws nothing from a dead rail
        if (vo < 0.0) vo = 0.0;
        vout = vo;
    end

endmodule
