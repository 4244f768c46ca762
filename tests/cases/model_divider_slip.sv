// divider ratio of a lower leg one unit short
module slip;
    defparam wacrail_tb.dut.BETA = 3.0 / 7.0;
endmodule
