`timescale 1ns / 1ps

module activity_tb;

    localparam real HALF_PERIOD = 35.7;
    localparam int CONVERSIONS = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp = 1'b0;
    logic [15:0] noise = 16'hace1;
    string vcd;

    logic track_p, track_n, track_bottom, drive, lift_p, lift_n, comp_clk, valid;
    logic [16:0] dp, dn;
    logic [9:0] data;

    sar_logic dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // comparator decisions from a fixed LFSR, 10 ns after each falling edge
    always @(negedge clk) begin
        noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        comp <= #10 noise[0];
    end

    // the record starts after priming and the results that valid holds back
    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd=FILE");
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        repeat (2 + 8 * 14) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (CONVERSIONS * 14) @(posedge clk);
        $finish;
    end

endmodule
