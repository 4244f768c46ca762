`timescale 1ns / 1ps

module wacrail_tb;
    parameter real CLOAD = 100e-12;
    parameter real RLOAD = 1200.0;

    real vin = 0.0, vref = 0.0, iload = 0.0, vout;
    real now_us, istep;
    real peak = 0.0, early, settle_error = 0.0, light, lowest, heavy, highest;
    integer failures = 0;

    wacrail #(.CLOAD(CLOAD)) dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout));

    function automatic real ramp(input real t, input real t0, input real t1, input real v0, input real v1);
        ramp = t <= t0 ? v0 : (t >= t1 ? v1 : v0 + (v1 - v0) * (t - t0) / (t1 - t0));
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $error("%s", what);
        end
    endtask

    // reference first, input ramp 20 to 30 us, 4 mA on the 1 mA resistor from 60 to 82 us
    always #1 begin
        now_us = $realtime * 1e-3;
        vref = ramp(now_us, 0.0, 1.0, 0.0, 0.6);
        vin = ramp(now_us, 20.0, 30.0, 0.0, 1.8);
        istep = ramp(now_us, 60.0, 61.0, 0.0, 4e-3) - ramp(now_us, 81.0, 82.0, 0.0, 4e-3);
        iload = vout / RLOAD + istep;
    end

    // every sample a number
    always #1 begin
        if (vout != vout || vout > 1e3 || vout < -1e3)
            $fatal(1, "vout is not a finite number at %0.3f us", now_us);
        if (now_us < 60.0 && vout > peak) peak = vout;
    end

    initial begin
        #22000;
        early = vout;

        // within 2 % from 20 us after the ramp
        #28000;
        repeat (10000) begin
            #1;
            if ($abs(vout - 1.2) > settle_error) settle_error = $abs(vout - 1.2);
        end

        // load step and its return
        light = vout;
        lowest = vout;
        repeat (21000) begin
            #1;
            if (vout < lowest) lowest = vout;
        end
        heavy = vout;
        highest = vout;
        repeat (19000) begin
            #1;
            if (vout > highest) highest = vout;
        end

        $display("wacrail_tb: peak %0.4f V, settled within %0.2f %%, %0.4f V at 1 mA, %0.4f V at 5 mA, undershoot %0.1f mV, overshoot %0.1f mV",
                 peak, 100.0 * settle_error / 1.2, light, heavy, 1e3 * (light - lowest), 1e3 * (highest - heavy));
        check(early <= 0.1, $sformatf("output at %0.4f V before the bias starts", early));
        check(peak <= 1.3, $sformatf("start-up peak of %0.4f V", peak));
        check(settle_error <= 0.024, $sformatf("start-up error of %0.1f mV 20 us after the ramp", 1e3 * settle_error));
        check(light >= 1.17 && light <= 1.23, $sformatf("output of %0.4f V at 1 mA", light));
        check(heavy >= 1.17 && heavy <= 1.23, $sformatf("output of %0.4f V at 5 mA", heavy));
        check(light - lowest <= 0.25, $sformatf("undershoot of %0.1f mV", 1e3 * (light - lowest)));
        check(highest - heavy <= 0.25, $sformatf("overshoot of %0.1f mV", 1e3 * (highest - heavy)));
        if (failures > 0)
            $fatal(1, "wacrail_tb: %0d failures", failures);
        $display("wacrail_tb: pass");
        $finish;
    end
endmodule
