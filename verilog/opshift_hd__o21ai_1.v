// opshift_hd__o21ai_1.v : written by tcl/verilog.tcl from lib/opshift_hd__tt_025C_1v80.lib
`timescale 1ns / 1ps

`celldefine
module opshift_hd__o21ai_1 (
    Y,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    output Y;
    input  A1;
    input  A2;
    input  B1;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    wire or0;
    or (or0, A1, A2);
    nand (Y, or0, B1);

    specify
        (A1 => Y) = (0.238, 0.107);
        (A2 => Y) = (0.222, 0.099);
        (B1 => Y) = (0.125, 0.103);
    endspecify

endmodule
`endcelldefine
