`timescale 1ns / 1ps

// the stimulus of bench/speed.sp, with the load resistor inside the model
module speed;
    parameter real VDD = 1.8;
    parameter real VDIP = 1.5;
    parameter real CLOAD = 100e-12;
    parameter real RLOAD = 1200.0;
    parameter real SAMPLE_NS = 10.0;
    parameter real SAMPLE_SUPPLY_NS = 100.0;

    real vin = 0.0, vref = 0.0, iload = 0.0, vout;
    real step_low = 10.0, step_high = 0.0, dip_low = 10.0, dip_high = 0.0;

    wacrail #(.CLOAD(CLOAD), .GLOAD(1.0 / RLOAD)) dut (
        .vin(vin), .vref(vref), .en(1'b1), .iload(iload), .vout(vout));

    always @(vout) begin
        if (vout != vout || vout > 1e3 || vout < -1e3)
            $fatal(1, "vout is not a finite number at %0.3f us", $realtime * 1e-3);
        if ($realtime >= 200000.0 && $realtime < 400000.0 && vout < step_low) step_low = vout;
        if ($realtime >= 400000.0 && $realtime < 600000.0 && vout > step_high) step_high = vout;
        if ($realtime >= 600000.0 && $realtime < 700000.0 && vout < dip_low) dip_low = vout;
        if ($realtime >= 700000.0 && vout > dip_high) dip_high = vout;
    end

    // each ramp sampled only while it runs
    task automatic ramp(input bit supply, input real from, input real to, input real duration_ns,
                        input real sample_ns);
        integer count;
        count = $rtoi(duration_ns / sample_ns + 0.5);
        for (int k = 1; k <= count; k++) begin
            #(sample_ns);
            if (supply) vin = from + (to - from) * k / count;
            else iload = from + (to - from) * k / count;
        end
    endtask

    // reference in 1 us, input in 20 us
    initial begin
        for (int k = 1; k <= $rtoi(1000.0 / SAMPLE_NS + 0.5); k++) begin
            #(SAMPLE_NS);
            vref = 0.6 * k * SAMPLE_NS / 1000.0;
        end
    end

    initial ramp(1'b1, 0.0, VDD, 20000.0, SAMPLE_SUPPLY_NS);

    // load step from 200 us, supply dip from 600 us, each with 1 us edges
    initial begin
        #(200000.0);
        ramp(1'b0, 0.0, 4e-3, 1000.0, SAMPLE_NS);
        #(400000.0 - $realtime);
        ramp(1'b0, 4e-3, 0.0, 1000.0, SAMPLE_NS);
        #(600000.0 - $realtime);
        ramp(1'b1, VDD, VDIP, 1000.0, SAMPLE_NS);
        #(700000.0 - $realtime);
        ramp(1'b1, VDIP, VDD, 1000.0, SAMPLE_NS);
        #(1000000.0 - $realtime);
        $display("step_low = %.6f", step_low);
        $display("step_high = %.6f", step_high);
        $display("dip_low = %.6f", dip_low);
        $display("dip_high = %.6f", dip_high);
        $display("vout_end = %.6f", vout);
        $display("steps = %0d", dut.steps);
        $finish;
    end
endmodule
