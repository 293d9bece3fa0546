// opshift_hd__sdlxtn_1.v : written by tcl/verilog.tcl from lib/opshift_hd__tt_025C_1v80.lib
`timescale 1ns / 1ps

`celldefine
module opshift_hd__sdlxtn_1 (
    Q,
    D,
    GATE_N
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);

    output Q;
    input  D;
    input  GATE_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
`endif

    reg state;

    // an unknown GATE_N keeps the state only where D agrees with it
    always @(D or GATE_N)
        if (GATE_N === 1'b0)
            state = D;
        else if (GATE_N !== 1'b1 && state !== D)
            state = 1'bx;

    buf (Q, state);

    specify
        (D +=> Q) = (0.364, 0.764);
        (negedge GATE_N => (Q +: D)) = (0.445, 0.729);
        $setuphold (posedge GATE_N, posedge D, -0.152, 0.156);
        $setuphold (posedge GATE_N, negedge D, 0.023, -0.020);
        $width (negedge GATE_N, 0.833);
    endspecify

endmodule
`endcelldefine
