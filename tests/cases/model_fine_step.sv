// half the integration step
module fine;
    defparam wacrail_tb.dut.STEP_NS = 0.25;
endmodule
