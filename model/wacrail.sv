`timescale 1ns / 1ps

// Defaults are the typical corner as printed by the model bench, bench/model.tcl,
// at 27 C and 1.8 V, in the sign-off run of commit be0bd50 with every leaf extracted.
// That bench prints the set for any corner.
module wacrail #(
    // load
    parameter real CLOAD = 100e-12,
    parameter real GLOAD = 0.0,

    // step control
    // Every edge of an input, and every change of mode, restarts the step at STEP_START_NS.
    // It then grows while the local error of a step on vout stays under TOLERANCE, and on
    // the inner nodes under ten times that.
    parameter real STEP_MIN_NS = 0.5,
    parameter real STEP_START_NS = 10.0,
    parameter real STEP_MAX_NS = 20000.0,
    parameter real TOLERANCE = 100e-6,

    // bias start, supply detector, enable and soft-start
    parameter real VIN_BIAS = 1.215,
    parameter real VIN_START = 1.297,
    parameter real VIN_STOP = 1.228,
    parameter real T_ENABLE = 0.2626e-6,
    parameter real TAU_SS = 1.125e-6,
    parameter real GPULL = 0.8948e-3,

    // first stage: pair, mirror diode at x, output node v1
    parameter real VOS = -1.403e-3,
    parameter real GM1 = 38.84e-6,
    parameter real ITAIL = 4.846e-6,
    parameter real R1 = 1.140e6,
    parameter real C1 = 0.1339e-12,
    parameter real V1Q = 0.6197,
    parameter real GMFB = 83.55e-6,
    parameter real CX = 0.7401e-12,
    parameter real IMIRROR = 3.665e-6,

    // compensation
    parameter real CM1 = 2.368e-12,
    parameter real RM1 = 7187.0,
    parameter real CM2 = 2.184e-12,

    // second stage and feedforward device
    parameter real GM2 = 257.1e-6,
    parameter real R2 = 237.8e3,
    parameter real C2 = 0.7967e-12,
    parameter real I2 = 11.62e-6,
    parameter real I5MAX = 6.388e-3,
    parameter real VSG2 = 0.7780,
    parameter real GM7 = 60.98e-6,
    parameter real I7Q = 2.724e-6,

    // pass device
    parameter real IS = 0.8320e-3,
    parameter real VT = 0.7870,
    parameter real N = 1.835,
    parameter real LAMBDA = 0.3055,
    parameter real THETA = 0.2946,
    parameter real SIGMA = 0.1092,
    parameter real M = 1.272,
    parameter real TEMP = 27.0,

    // output node and divider
    parameter real COUT = 1.069e-12,
    parameter real BETA = 0.5,
    parameter real GDIV = 3.232e-6
) (
    input  real  vin,
    input  real  vref,
    input  logic en,
    input  real  iload,
    output real  vout
);

    localparam real UT = 8.617333262e-5 * (TEMP + 273.15);
    localparam real SCALE = 2.0 * N * UT;
    localparam real STEP_MIN = STEP_MIN_NS * 1e-9;
    localparam real STEP_START = STEP_START_NS * 1e-9;
    localparam real STEP_MAX = STEP_MAX_NS * 1e-9;

    // node voltages (x as its change from the operating point) and the last accepted changes
    real v1 = V1Q, n1 = 0.0, v2 = 0.0, x = 0.0, vo = 0.0, rs = 0.0;
    real d1, dn, d2, dx, dv;
    real last1 = 0.0, lastn = 0.0, last2 = 0.0, lastx = 0.0, lastv = 0.0;

    // step control
    real now_s = 0.0;
    real step_s = STEP_MIN;
    real previous_step = STEP_MIN;
    integer steps = 0;
    integer rejected = 0;
    bit fresh = 1'b1;

    // inputs as the state was integrated with
    real vin_held = 0.0, vref_held = 0.0, iload_held = 0.0;
    logic en_held = 1'b0;

    // detector, bias and enable
    logic good = 1'b0, biased = 1'b0, ok = 1'b0;
    real ready_s = 0.0;

    function real softplus(input real value);
        softplus = value > 0.0 ? value + $ln(1.0 + $exp(-value)) : $ln(1.0 + $exp(value));
    endfunction

    function real pass_current(input real vsg, input real vsd);
        real threshold, forward, reverse;
        threshold = VT - SIGMA * vsd;
        forward = softplus((vsg - threshold) / SCALE);
        reverse = softplus((vsg - threshold - M * vsd) / SCALE);
        pass_current = IS * (forward * forward - reverse * reverse) * (1.0 + LAMBDA * vsd)
                       / (1.0 + THETA * SCALE * forward);
    endfunction

    function bit finite(input real value);
        finite = value == value && value < 1e30 && value > -1e30;
    endfunction

    // The change of one linearised backward Euler step of length h, (C/h - J) d = f,
    // solved by hand for this matrix: n1 and v2 in terms of v1, x in terms of vout, then
    // v1 and vout together.
    real e, qf, qr, forward, reverse, sf, sr, shape, load, denominator, ipass, gsg, gsd;
    real vd, tanh_vd, gd, id, imirror, gmirror, i7, g7, i5, g5, gout;
    real f1, fn, f2, fx, fv;
    real a11, a1n, a1x, a1v, an1, ann, an2, a21, a2n, a22, axx, axv, av2, avx, avv;
    real det, pn, qn, p2, q2, px, qx, b11, b1v, c1, bv1, bvv, cv;

    task change(input real h);
        // pass device and its two conductances
        qf = (vin_held - v2 - VT + SIGMA * (vin_held - vo)) / SCALE;
        qr = qf - M * (vin_held - vo) / SCALE;
        e = $exp(-$abs(qf));
        forward = (qf > 0.0 ? qf : 0.0) + $ln(1.0 + e);
        sf = qf > 0.0 ? 1.0 / (1.0 + e) : e / (1.0 + e);
        e = $exp(-$abs(qr));
        reverse = (qr > 0.0 ? qr : 0.0) + $ln(1.0 + e);
        sr = qr > 0.0 ? 1.0 / (1.0 + e) : e / (1.0 + e);
        shape = forward * forward - reverse * reverse;
        load = 1.0 + LAMBDA * (vin_held - vo);
        denominator = 1.0 + THETA * SCALE * forward;
        ipass = IS * shape * load / denominator;
        gsg = IS * load * (2.0 * (forward * sf - reverse * sr) / SCALE * denominator
                           - shape * THETA * sf) / (denominator * denominator);
        gsd = IS * ((2.0 * (forward * sf * SIGMA - reverse * sr * (SIGMA - M)) / SCALE * load
                     + shape * LAMBDA) * denominator
                    - shape * load * THETA * sf * SIGMA) / (denominator * denominator);

        // stages, only while the bias runs
        if (biased) begin
            vd = rs + VOS - BETA * vo;
            tanh_vd = $tanh(GM1 * vd / ITAIL);
            id = 0.5 * ITAIL * tanh_vd;
            gd = 0.5 * GM1 * (1.0 - tanh_vd * tanh_vd);
            imirror = IMIRROR + GMFB * x;
            gmirror = GMFB;
            if (imirror < 0.0) begin
                imirror = 0.0;
                gmirror = 0.0;
            end
            i7 = I7Q + GM7 * x;
            g7 = GM7;
            if (i7 < 0.0) begin
                i7 = 0.0;
                g7 = 0.0;
            end
            i5 = I2 + GM2 * (v1 - V1Q);
            g5 = GM2;
            if (i5 < 0.0) begin
                i5 = 0.0;
                g5 = 0.0;
            end else if (i5 > I5MAX) begin
                i5 = I5MAX;
                g5 = 0.0;
            end
        end else begin
            id = 0.0; gd = 0.0; imirror = IMIRROR; gmirror = 0.0; i7 = 0.0; g7 = 0.0; i5 = I2; g5 = 0.0;
        end
        gout = GDIV + GLOAD + (en_held === 1'b1 ? 0.0 : GPULL);

        // node currents
        f1 = IMIRROR + id - imirror - (v1 - V1Q) / R1;
        fn = (v2 - n1) / RM1;
        f2 = I2 - i5 - (v2 - (vin_held - VSG2)) / R2 - fn;
        fx = IMIRROR - id - imirror;
        fv = ipass - iload_held - gout * vo - i7;

        // C/h - J
        a11 = (C1 + CM1) / h + 1.0 / R1;
        a1n = -CM1 / h;
        a1x = gmirror;
        a1v = BETA * gd;
        an1 = -CM1 / h;
        ann = CM1 / h + 1.0 / RM1;
        an2 = -1.0 / RM1;
        a21 = g5;
        a2n = -1.0 / RM1;
        a22 = C2 / h + 1.0 / R2 + 1.0 / RM1;
        axx = (CX + CM2) / h + gmirror;
        axv = -CM2 / h - BETA * gd;
        av2 = gsg;
        avx = -CM2 / h + g7;
        avv = (CLOAD + COUT + CM2) / h + gsd + gout;

        // The hold keeps the pass gate at the input and the clamp holds M5 off while ok
        // is low, and Cm1 charges to the difference. v1 is held at its operating level
        // rather than at VSS, because the circuit pulls it back within about 0.5 us of
        // the release, well inside the soft-start.
        if (!ok) begin
            d1 = V1Q - v1;
            d2 = vin_held - v2;
            dx = -x;
            dn = vin_held - n1;
            dv = (fv - av2 * d2 - avx * dx) / avv;
        end else begin
            det = ann * a22 - an2 * a2n;
            pn = (fn * a22 - an2 * f2) / det;
            qn = (an2 * a21 - an1 * a22) / det;
            p2 = (ann * f2 - a2n * fn) / det;
            q2 = (a2n * an1 - ann * a21) / det;
            px = fx / axx;
            qx = -axv / axx;
            b11 = a11 + a1n * qn;
            b1v = a1x * qx + a1v;
            c1 = f1 - a1n * pn - a1x * px;
            bv1 = av2 * q2;
            bvv = avx * qx + avv;
            cv = fv - av2 * p2 - avx * px;
            det = b11 * bvv - b1v * bv1;
            d1 = (c1 * bvv - b1v * cv) / det;
            dv = (b11 * cv - bv1 * c1) / det;
            dn = pn + qn * d1;
            d2 = p2 + q2 * d1;
            dx = px + qx * dv;
        end
    endtask

    // Detector with hysteresis, bias and the delay from the rise of en, from the held
    // inputs. On a supply ramp the latch lets the bias go at VIN_BIAS, long after en.
    logic was_ok;
    task supervise();
        was_ok = ok;
        if (vin_held >= VIN_START) good = 1'b1;
        else if (vin_held < VIN_STOP) good = 1'b0;
        biased = en_held === 1'b1 && vin_held >= VIN_BIAS;
        ok = biased && good && now_s >= ready_s - 1e-12;
        if (ok != was_ok) begin
            step_s = STEP_START;
            fresh = 1'b1;
        end
    endtask

    // One step of length h, kept if its local error is within the tolerance. The error is
    // taken from the change of slope since the last step, so the first step after an edge,
    // whose slope changed with the input, has none.
    real error, ratio, grow;
    bit accepted;

    function real worse(input real error, input real delta, input real last);
        worse = $abs(delta - ratio * last) / (10.0 * TOLERANCE);
        if (worse < error) worse = error;
    endfunction

    task try_step(input real h, input bit clipped);
        change(h);
        if (!finite(d1 + dn + d2 + dx + dv)) begin
            error = 1e30;
        end else if (fresh) begin
            error = 0.0;
        end else begin
            // held nodes follow their level and carry no error
            ratio = h / previous_step;
            error = $abs(dv - ratio * lastv) / TOLERANCE;
            if (ok) begin
                error = worse(error, dn, lastn);
                error = worse(error, d1, last1);
                error = worse(error, d2, last2);
                error = worse(error, dx, lastx);
            end
            error = 0.5 * error;
        end

        accepted = error <= 1.0 || h <= STEP_MIN;
        if (accepted && error < 1e30) begin
            v1 = v1 + d1;
            n1 = n1 + dn;
            v2 = v2 + d2;
            x = x + dx;
            vo = vo + dv;
            last1 = d1; lastn = dn; last2 = d2; lastx = dx; lastv = dv;
            if (v2 > vin_held) v2 = vin_held;
            if (v2 < 0.0) v2 = 0.0;

            // a logic load draws nothing from a dead rail
            if (vo < 0.0) vo = 0.0;

            previous_step = h;
            steps = steps + 1;
            fresh = 1'b0;
        end else if (accepted) begin
            // not even the shortest step gives a number: the parameters are at fault
            $error("wacrail: no finite state at %0.3f us", now_s * 1e6);
            vo = 0.0 / 0.0;
        end else begin
            rejected = rejected + 1;
        end

        // next step; a step cut short by an edge or the enable delay does not shrink it
        grow = error > 0.04 ? 0.8 / $sqrt(error) : 4.0;
        if (grow < 0.25) grow = 0.25;
        if (!(clipped && accepted && h * grow < step_s)) step_s = h * grow;
        if (step_s < STEP_MIN) step_s = STEP_MIN;
        if (step_s > STEP_MAX) step_s = STEP_MAX;
    endtask

    // integrate from the state's time to the present with the held inputs
    real h;
    bit clipped;
    task advance(input real target);
        while (now_s < target - 1e-15 && vo == vo) begin
            supervise();
            h = step_s;
            clipped = 1'b0;
            if (h > target - now_s) begin
                h = target - now_s;
                clipped = 1'b1;
            end
            if (!ok && en_held === 1'b1 && now_s < ready_s - 1e-12 && now_s + h > ready_s) begin
                h = ready_s - now_s;
                clipped = 1'b1;
            end
            try_step(h, clipped);
            if (accepted) begin
                now_s = h == target - now_s ? target : now_s + h;
                if (ok) rs = vref_held + (rs - vref_held) * $exp(-h / TAU_SS);
                else rs = BETA * vo;
            end
        end
        supervise();
    endtask

    initial vout = 0.0;

    // Wake at the end of the next step or at any input edge. An edge first brings the
    // state up to its time with the old inputs.
    always begin : engine
        fork
            #(step_s > 1e-12 ? step_s * 1e9 : 1e-3);
            @(vin or vref or iload or en);
        join_any
        disable fork;
        advance($realtime * 1e-9);
        if (vin != vin_held || vref != vref_held || iload != iload_held || en !== en_held) begin
            if (en === 1'b1 && en_held !== 1'b1) ready_s = now_s + T_ENABLE;
            vin_held = vin;
            vref_held = vref;
            iload_held = iload;
            en_held = en;
            step_s = STEP_START;
            fresh = 1'b1;
            supervise();
        end
        if (!ok && en_held === 1'b1 && now_s < ready_s - 1e-12 && ready_s - now_s < step_s)
            step_s = ready_s - now_s;
        vout = vo;
    end

endmodule
