// opshift_hd__nornand2_2.v : written by tcl/verilog.tcl from lib/opshift_hd__tt_025C_1v80.lib
`timescale 1ns / 1ps

`celldefine
module opshift_hd__nornand2_2 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output Y;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    nor (Y, A, B);

    specify
        (A => Y) = (0.124, 0.247);
        (B => Y) = (0.123, 0.247);
    endspecify

endmodule
`endcelldefine
