// ----------------------------------------------------------------------------
// verilog_latch_tb.v : transparency and hold of the latch model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module verilog_latch_tb;

    reg     D;
    reg     GATE_N;
    wire    Q;
    integer checks;
    integer errors;

    t_sdlxtn_1 dut (.Q(Q), .D(D), .GATE_N(GATE_N));

    task expect_q (input value);
        begin
            checks = checks + 1;
            if (Q !== value) begin
                errors = errors + 1;
                $display("error at %0.3f ns: Q is %b, not %b", $realtime, Q, value);
            end
        end
    endtask

    // Q is read 10 ps either side of each expected edge
    initial begin
        checks = 0;
        errors = 0;

        // opaque before the first load
        GATE_N = 1'b1;
        D      = 1'b0;
        #5  D  = 1'b1;
        #4  expect_q(1'bx);

        // load 1 as the latch opens
        #1  GATE_N = 1'b0;
        #(`G_RISE - 0.010) expect_q(1'bx);
        #0.020             expect_q(1'b1);

        // transparent
        #(10 - `G_RISE - 0.010) D = 1'b0;
        #(`D_FALL - 0.010) expect_q(1'b1);
        #0.020             expect_q(1'b0);
        #(10 - `D_FALL - 0.010) D = 1'b1;
        #(`D_RISE - 0.010) expect_q(1'b0);
        #0.020             expect_q(1'b1);

        // hold 1 while D toggles
        #(10 - `D_RISE - 0.010) GATE_N = 1'b1;
        #5  D = 1'b0;
        #1  expect_q(1'b1);
        #4  D = 1'b1;
        #1  expect_q(1'b1);
        #4  D = 1'b0;
        #4  expect_q(1'b1);

        // load 0, then hold it while D toggles
        #1  GATE_N = 1'b0;
        #(`G_FALL - 0.010) expect_q(1'b1);
        #0.020             expect_q(1'b0);
        #(5 - `G_FALL - 0.010) GATE_N = 1'b1;
        #5  D = 1'b1;
        #4  expect_q(1'b0);
        #1  D = 1'b0;
        #4  expect_q(1'b0);

        // an unknown GATE_N keeps a state that D agrees with, and loses one it does not
        #1  GATE_N = 1'bx;
        #4  expect_q(1'b0);
        #1  D = 1'b1;
        #4  expect_q(1'bx);

        $display("checks %0d errors %0d", checks, errors);
        $finish;
    end

endmodule
