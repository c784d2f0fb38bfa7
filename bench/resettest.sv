// ------------------------------------------------------------------------------------------
// resettest.sv - unknown outputs of the calibration logic after reset
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module resettest;

    localparam int NOUT   = 8;                         // rst, cal, trim[4:0], done
    localparam int E_RUN  = 6800;                      // edges after each release (done ~6190)
    localparam int E_MID  = 3000;                      // second reset, in mid-search

    logic clk   = 1'b0;
    logic rst_n;                                       // asserted at 10 ns, before any edge
    always #500 clk = ~clk;                            // 1 MHz

    // ---- Two instances: dout mostly high, and mostly low (fixed seeds) ----
    logic       dout [2];
    logic       rst  [2], cal [2], done [2];
    logic [4:0] trim [2];
    logic [NOUT-1:0] ever_unknown = '0;

    for (genvar i = 0; i < 2; i++) begin : g
        calibration dut (.clk(clk), .rst_n(rst_n), .dout(dout[i]), .rst(rst[i]), .cal(cal[i]),
                         .trim(trim[i]), .done(done[i]));

        // dout changes after the falling edge, as the comparator's does: 3 of 4 ones or zeros
        integer sd = 11 + 12 * i;
        initial dout[i] = 1'b0;
        always @(negedge clk) dout[i] <= #1 (($random(sd) & 3) != 0) ^ (i == 1);

        // every output bit, on both clock edges
        always @(clk) begin
            logic [NOUT-1:0] v;
            v = {rst[i], cal[i], trim[i], done[i]};
            for (int b = 0; b < NOUT; b++)
                if (v[b] === 1'bx || v[b] === 1'bz) ever_unknown[b] = 1'b1;
        end
    end

    // ---- Reset, release between edges, reset again in mid-search, release ----
    initial begin
        #10 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (E_MID) @(posedge clk);
        #200 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (E_RUN) @(posedge clk);
        if (done[0] !== 1'b1 || done[1] !== 1'b1)
            $display("resettest: a search did not finish in %0d cycles", E_RUN);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
