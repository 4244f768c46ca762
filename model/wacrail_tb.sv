`timescale 1ns / 1ps

module wacrail_tb;
    parameter real CLOAD = 100e-12;
    parameter real RLOAD = 1200.0;
    parameter real SAMPLE_NS = 10.0;

    real vin = 0.0, vref = 0.0, iload = 0.0, vout;
    logic en = 1'b1;
    real peak = 0.0, early, settle_error = 0.0, light, lowest, heavy, highest;
    real off, enable_peak = 0.0, enable_error = 0.0;
    integer failures = 0;
    integer changes = 0;

    wacrail #(.CLOAD(CLOAD), .GLOAD(1.0 / RLOAD)) dut (
        .vin(vin), .vref(vref), .en(en), .iload(iload), .vout(vout));

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            $error("%s", what);
        end
    endtask

    // every output a number, and the windows of the figures
    always @(vout) begin
        changes = changes + 1;
        if (vout != vout || vout > 1e3 || vout < -1e3)
            $fatal(1, "vout is not a finite number at %0.3f us", $realtime * 1e-3);
        if ($realtime < 60000.0 && vout > peak) peak = vout;
        if ($realtime >= 50000.0 && $realtime < 60000.0 && $abs(vout - 1.2) > settle_error)
            settle_error = $abs(vout - 1.2);
        if ($realtime >= 60000.0 && $realtime < 81000.0 && vout < lowest) lowest = vout;
        if ($realtime >= 81000.0 && $realtime < 100000.0 && vout > highest) highest = vout;
        if ($realtime >= 130000.0 && vout > enable_peak) enable_peak = vout;
        if ($realtime >= 150000.0 && $abs(vout - 1.2) > enable_error) enable_error = $abs(vout - 1.2);
    end

    // reference in 1 us, input ramp 20 to 30 us, each sampled only while it moves
    initial begin
        for (int k = 1; k <= $rtoi(1000.0 / SAMPLE_NS); k++) begin
            #(SAMPLE_NS);
            vref = 0.6 * k * SAMPLE_NS / 1000.0;
        end
        #(20000.0 - $realtime);
        for (int k = 1; k <= $rtoi(10000.0 / SAMPLE_NS); k++) begin
            #(SAMPLE_NS);
            vin = 1.8 * k * SAMPLE_NS / 10000.0;
        end
    end

    // 4 mA with 1 us edges from 60 to 82 us, then en low from 100 to 130 us
    initial begin
        #60000;
        for (int k = 1; k <= $rtoi(1000.0 / SAMPLE_NS); k++) begin
            #(SAMPLE_NS);
            iload = 4e-3 * k * SAMPLE_NS / 1000.0;
        end
        #(81000.0 - $realtime);
        for (int k = 1; k <= $rtoi(1000.0 / SAMPLE_NS); k++) begin
            #(SAMPLE_NS);
            iload = 4e-3 * (1.0 - k * SAMPLE_NS / 1000.0);
        end
        #(100000.0 - $realtime);
        en = 1'b0;
        #30000;
        en = 1'b1;
    end

    initial begin
        #22000;
        early = vout;
        #38000;
        light = vout;
        lowest = vout;
        #20000;
        heavy = vout;
        highest = vout;
        #49000;
        off = vout;
        #41000;

        $display("wacrail_tb: peak %0.4f V, settled within %0.2f %%, %0.4f V at 1 mA, %0.4f V at 5 mA, undershoot %0.1f mV, overshoot %0.1f mV",
                 peak, 100.0 * settle_error / 1.2, light, heavy, 1e3 * (light - lowest), 1e3 * (highest - heavy));
        $display("wacrail_tb: %0.4f V with en low, peak %0.4f V after en, settled within %0.2f %%",
                 off, enable_peak, 100.0 * enable_error / 1.2);
        $display("wacrail_tb: %0d steps, %0d retaken, %0d output changes", dut.steps, dut.rejected, changes);
        check(early <= 0.1, $sformatf("output at %0.4f V before the bias starts", early));
        check(peak <= 1.3, $sformatf("start-up peak of %0.4f V", peak));
        check(settle_error <= 0.024, $sformatf("start-up error of %0.1f mV 20 us after the ramp", 1e3 * settle_error));
        check(light >= 1.17 && light <= 1.23, $sformatf("output of %0.4f V at 1 mA", light));
        check(heavy >= 1.17 && heavy <= 1.23, $sformatf("output of %0.4f V at 5 mA", heavy));
        check(light - lowest <= 0.25, $sformatf("undershoot of %0.1f mV", 1e3 * (light - lowest)));
        check(highest - heavy <= 0.25, $sformatf("overshoot of %0.1f mV", 1e3 * (highest - heavy)));
        check(off <= 0.01, $sformatf("output at %0.4f V with en low", off));
        check(enable_peak <= 1.3, $sformatf("peak of %0.4f V after en rises", enable_peak));
        check(enable_error <= 0.024, $sformatf("error of %0.1f mV 20 us after en rises", 1e3 * enable_error));
        if (failures > 0)
            $fatal(1, "wacrail_tb: %0d failures", failures);
        $display("wacrail_tb: pass");
        $finish;
    end
endmodule
