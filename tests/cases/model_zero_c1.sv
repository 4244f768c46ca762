// no capacitance at v1
module slip;
    defparam wacrail_tb.dut.C1 = 0.0;
endmodule
