// a tenth of the tolerance, half the start step and a fifth of the shortest step
module fine;
    defparam wacrail_tb.dut.TOLERANCE = 10e-6;
    defparam wacrail_tb.dut.STEP_START_NS = 5.0;
    defparam wacrail_tb.dut.STEP_MIN_NS = 0.1;
endmodule
