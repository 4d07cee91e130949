`timescale 1ns / 1ps

module sar_logic #(
    parameter logic [16:0] BOTTOM_SAMPLED_P = 17'h1f000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    output logic        track_p,
    output logic        track_n,
    output logic        track_bottom,
    output logic        drive,
    output logic        lift,
    output logic        comp_clk,
    output logic [16:0] dp,
    output logic [16:0] dn,
    output logic [9:0]  data,
    output logic        valid
);

    localparam logic [3:0] LAST = 4'd13;
    localparam logic [3:0] IDLE = 4'd15;

    // line states: a halves at vref (low), b halves and lsb at ground (high)
    localparam logic [16:0] INITIAL = 17'h1aaaa;
    localparam logic [16:0] SAMPLE_P = INITIAL & ~BOTTOM_SAMPLED_P;
    localparam logic [16:0] SAMPLE_N = 17'h00000;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       clk_n;
    logic       dac_clk;
    logic       data_clk;

    assign clk_n = ~clk;
    assign next_cycle = (cycle >= LAST) ? 4'd0 : cycle + 4'd1;

    // cycle counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= IDLE;
        else
            cycle <= next_cycle;

    // top switches and lift
    (* keep *) logic track_n_register;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            track_p <= 1'b1;
            track_n_register <= 1'b1;
        end else if (cycle == 4'd0) begin
            track_p <= 1'b1;
            track_n_register <= 1'b1;
        end else if (cycle == 4'd2) begin
            track_p <= 1'b0;
            track_n_register <= 1'b0;
        end

    assign track_n = track_n_register;
    assign lift = track_p;

    // bottom switches
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            track_bottom <= 1'b1;
        else if (cycle == 4'd0)
            track_bottom <= 1'b1;
        else if (cycle == 4'd3)
            track_bottom <= 1'b0;

    // drivers
    // drive must fall on a falling edge and rise on a rising edge, which no single
    // edge-triggered flop can do: it is cleared asynchronously while the bottom
    // switches are closed, so the line stays a flop output and can never drive
    // against a closed bottom switch.
    always_ff @(posedge clk or posedge track_bottom)
        if (track_bottom)
            drive <= 1'b0;
        else
            drive <= 1'b1;

    // comparator clock
    // comp_clk is a clock-gate output on the inverted clock, so it is glitch-free.
    sg13g2_lgcp_1 comp_clock_gate (
        .GCLK(comp_clk),
        .CLK (clk_n),
        .GATE(cycle >= 4'd4 && cycle <= LAST)
    );

    // dac lines
    sg13g2_lgcp_1 dac_clock_gate (
        .GCLK(dac_clk),
        .CLK (clk),
        .GATE(cycle >= 4'd3 && cycle <= LAST)
    );

    always_ff @(posedge dac_clk or negedge rst_n)
        if (!rst_n) begin
            dp <= SAMPLE_P;
            dn <= SAMPLE_N;
        end else if (next_cycle == 4'd0) begin
            dp <= SAMPLE_P;
            dn <= SAMPLE_N;
        end else if (next_cycle == 4'd4) begin
            dp <= INITIAL;
            dn <= INITIAL;
        end else begin
            for (int step = 1; step <= 8; step++)
                if (next_cycle == 4 + step) begin
                    if (comp) begin
                        dp[2 * step - 2] <= 1'b1;
                        dn[2 * step - 1] <= 1'b0;
                    end else begin
                        dp[2 * step - 1] <= 1'b0;
                        dn[2 * step - 2] <= 1'b1;
                    end
                end
        end else if (next_cycle == LAST) begin
            if (comp)
                dn[16] <= 1'b0;
            else
                dp[16] <= 1'b0;
        end

    // result
    // decisions one to eight are read back from the p a halves and decision nine
    // from the n lsb, which saves nine flops; the dac lines change on this same edge.
    sg13g2_lgcp_1 data_clock_gate (
        .GCLK(data_clk),
        .CLK (clk),
        .GATE(cycle == LAST)
    );

    always_ff @(posedge data_clk or negedge rst_n)
        if (!rst_n)
            data <= '0;
        else
            data <= {dp[0], dp[2], dp[4], dp[6], dp[8], dp[10], dp[12], dp[14], ~dn[16], comp};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= cycle == LAST;

endmodule

`ifndef SYNTHESIS
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK)
            enable <= GATE;

    assign GCLK = CLK & enable;

endmodule
`endif
