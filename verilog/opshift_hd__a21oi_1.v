// opshift_hd__a21oi_1.v : written by tcl/verilog.tcl from lib/opshift_hd__tt_025C_1v80.lib
`timescale 1ns / 1ps

`celldefine
module opshift_hd__a21oi_1 (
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

    wire and0;
    and (and0, A1, A2);
    nor (Y, and0, B1);

    specify
        (A1 => Y) = (0.205, 0.102);
        (A2 => Y) = (0.226, 0.100);
        (B1 => Y) = (0.201, 0.072);
    endspecify

endmodule
`endcelldefine
