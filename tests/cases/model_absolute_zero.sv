// no thermal voltage, so the pass device's current is not a number
module slip;
    defparam wacrail_tb.dut.TEMP = -273.15;
endmodule
