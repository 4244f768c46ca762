`timescale 1ns / 1ps

module agreement #(
    // model, every parameter given by the bench
    parameter real CLOAD,
    parameter real VIN_BIAS,
    parameter real VIN_START,
    parameter real VIN_STOP,
    parameter real T_ENABLE,
    parameter real TAU_SS,
    parameter real GPULL,
    parameter real VOS,
    parameter real GM1,
    parameter real ITAIL,
    parameter real R1,
    parameter real C1,
    parameter real V1Q,
    parameter real GMFB,
    parameter real CX,
    parameter real IMIRROR,
    parameter real CM1,
    parameter real RM1,
    parameter real CM2,
    parameter real GM2,
    parameter real R2,
    parameter real C2,
    parameter real I2,
    parameter real I5MAX,
    parameter real VSG2,
    parameter real GM7,
    parameter real I7Q,
    parameter real IS,
    parameter real VT,
    parameter real N,
    parameter real LAMBDA,
    parameter real THETA,
    parameter real SIGMA,
    parameter real M,
    parameter real TEMP,
    parameter real COUT,
    parameter real BETA,
    parameter real GDIV,

    // stimulus, times in seconds
    parameter real VDD = 1.8,
    parameter real VSTART = 1.8,
    parameter real VREF = 0.6,
    parameter real RLOAD = 1200.0,
    parameter real RENABLE = 120.0,
    parameter real TIME_REF = 1e-6,
    parameter real TIME_SUPPLY = 20e-6,
    parameter real TIME_RAMP = 20e-6,
    parameter real TIME_RAMP_END = 30e-6,
    parameter real TIME_ENABLE = 40.5e-6,
    parameter real TIME_RISE = 60e-6,
    parameter real TIME_RETURN = 81e-6,
    parameter real TIME_EDGE = 1e-6,
    parameter real TIME_STOP = 100e-6,
    parameter real SAMPLE = 10e-9
);

    real vref = 0.0, vin_supply = 0.0, vin_start = 0.0, iload = 0.0;
    logic en = 1'b0;
    real step_vout, start_vout, enable_vout;
    integer step_file, start_file, enable_file;

    `define WACRAIL_PARAMETERS \
        .CLOAD(CLOAD), \
        .VIN_BIAS(VIN_BIAS), \
        .VIN_START(VIN_START), \
        .VIN_STOP(VIN_STOP), \
        .T_ENABLE(T_ENABLE), \
        .TAU_SS(TAU_SS), \
        .GPULL(GPULL), \
        .VOS(VOS), \
        .GM1(GM1), \
        .ITAIL(ITAIL), \
        .R1(R1), \
        .C1(C1), \
        .V1Q(V1Q), \
        .GMFB(GMFB), \
        .CX(CX), \
        .IMIRROR(IMIRROR), \
        .CM1(CM1), \
        .RM1(RM1), \
        .CM2(CM2), \
        .GM2(GM2), \
        .R2(R2), \
        .C2(C2), \
        .I2(I2), \
        .I5MAX(I5MAX), \
        .VSG2(VSG2), \
        .GM7(GM7), \
        .I7Q(I7Q), \
        .IS(IS), \
        .VT(VT), \
        .N(N), \
        .LAMBDA(LAMBDA), \
        .THETA(THETA), \
        .SIGMA(SIGMA), \
        .M(M), \
        .TEMP(TEMP), \
        .COUT(COUT), \
        .BETA(BETA), \
        .GDIV(GDIV)

    wacrail #(`WACRAIL_PARAMETERS, .GLOAD(1.0 / RLOAD)) step (
        .vin(vin_supply), .vref(vref), .en(1'b1), .iload(iload), .vout(step_vout));
    wacrail #(`WACRAIL_PARAMETERS, .GLOAD(1.0 / RLOAD)) start (
        .vin(vin_start), .vref(vref), .en(1'b1), .iload(0.0), .vout(start_vout));
    wacrail #(`WACRAIL_PARAMETERS, .GLOAD(1.0 / RENABLE)) enable (
        .vin(vin_supply), .vref(vref), .en(en), .iload(0.0), .vout(enable_vout));

    // every ramp is sampled only while it runs
    task automatic ramp(input integer which, input real from, input real to, input real duration);
        integer count;
        count = $rtoi(duration / SAMPLE + 0.5);
        for (int k = 1; k <= count; k++) begin
            #(SAMPLE * 1e9);
            case (which)
                0: vref = from + (to - from) * k / count;
                1: vin_supply = from + (to - from) * k / count;
                2: vin_start = from + (to - from) * k / count;
                3: iload = from + (to - from) * k / count;
            endcase
        end
    endtask

    initial ramp(0, 0.0, VREF, TIME_REF);
    initial ramp(1, 0.0, VDD, TIME_SUPPLY);

    initial begin
        #(TIME_RAMP * 1e9);
        ramp(2, 0.0, VSTART, TIME_RAMP_END - TIME_RAMP);
    end

    initial begin
        #(TIME_RISE * 1e9);
        ramp(3, 0.0, 4e-3, TIME_EDGE);
        #((TIME_RETURN - TIME_RISE - TIME_EDGE) * 1e9);
        ramp(3, 4e-3, 0.0, TIME_EDGE);
    end

    initial begin
        #(TIME_ENABLE * 1e9);
        en = 1'b1;
    end

    // records
    initial begin
        step_file = $fopen("step.txt", "w");
        start_file = $fopen("start.txt", "w");
        enable_file = $fopen("enable.txt", "w");
        $fdisplay(step_file, "time vout");
        $fdisplay(start_file, "time vout");
        $fdisplay(enable_file, "time vout");
        #(TIME_STOP * 1e9);
        $fdisplay(step_file, "%.12e %.9e", $realtime * 1e-9, step_vout);
        $fdisplay(start_file, "%.12e %.9e", $realtime * 1e-9, start_vout);
        $fdisplay(enable_file, "%.12e %.9e", $realtime * 1e-9, enable_vout);
        $fclose(step_file);
        $fclose(start_file);
        $fclose(enable_file);
        $finish;
    end

    // every step, and every 100 ns while the model holds its output over a long step
    always @(step_vout) $fdisplay(step_file, "%.12e %.9e", $realtime * 1e-9, step_vout);
    always @(start_vout) $fdisplay(start_file, "%.12e %.9e", $realtime * 1e-9, start_vout);
    always @(enable_vout) $fdisplay(enable_file, "%.12e %.9e", $realtime * 1e-9, enable_vout);
    always begin
        #100;
        $fdisplay(step_file, "%.12e %.9e", $realtime * 1e-9, step_vout);
        $fdisplay(start_file, "%.12e %.9e", $realtime * 1e-9, start_vout);
        $fdisplay(enable_file, "%.12e %.9e", $realtime * 1e-9, enable_vout);
    end
endmodule
