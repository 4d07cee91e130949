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
    output logic        lift_p,
    output logic        lift_n,
    output logic        comp_clk,
    output logic [16:0] dp,
    output logic [16:0] dn,
    output logic [9:0]  data,
    output logic        valid
);

    localparam logic [3:0] LAST = 4'd13;
    localparam logic [3:0] PRIME_OPEN = 4'd14;
    localparam logic [2:0] SETTLING = 3'd7;

    // line states: a halves at vref (low), b halves and lsb at ground (high)
    localparam logic [16:0] INITIAL = 17'h1aaaa;

    logic [1:0] reset_sync;
    logic       starting;
    logic       running;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [3:0] following;
    logic [3:0] upcoming;
    logic       sampling;
    logic       returning;
    logic       bottom_request;
    logic       clk_n;
    logic       dac_clk;
    logic [2:0] settling;

    assign clk_n = ~clk;

    // reset release
    // rst_n is released through two flops. The lines leave the tracking state one
    // cycle before the counter starts, so cycles 14 and 15 open every switch and let
    // each bootstrap recharge before the first conversion.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign starting = reset_sync[0];
    assign running = reset_sync[1];

    // cycle counter
    assign next_cycle = (cycle == LAST) ? 4'd0 : cycle + 4'd1;
    assign following = running ? next_cycle : cycle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= PRIME_OPEN;
        else if (running)
            cycle <= next_cycle;

    // top switches and lifts
    // Each line is a kit flop of its own, instantiated so that synthesis cannot merge
    // them. They are high through reset, so each is taken from Q_N. Both lifts step to
    // vref as the top switches open, at sampling and at the start of priming, and each
    // returns to ground as its own top switch closes. track_n and lift_n return at the
    // edge of cycle 0 that tri-states the bottom-sampled drivers, so top_n sits on vcm
    // while the n bottoms go back to vin, and the n lift moves while those bottoms
    // float. track_p and lift_p return at cycle 1, so a p plate at 0 V input keeps its
    // lift while the p bottoms go back to vin.
    assign sampling = following == 4'd1 || following == 4'd2;
    assign returning = following == 4'd0 || sampling;

    sg13g2_dfrbp_1 track_p_flop (
        .Q(), .Q_N(track_p), .CLK(clk), .D(starting && !sampling), .RESET_B(rst_n)
    );

    sg13g2_dfrbp_1 track_n_flop (
        .Q(), .Q_N(track_n), .CLK(clk), .D(starting && !returning), .RESET_B(rst_n)
    );

    sg13g2_dfrbp_1 lift_p_flop (
        .Q(), .Q_N(lift_p), .CLK(clk), .D(starting && !sampling), .RESET_B(rst_n)
    );

    sg13g2_dfrbp_1 lift_n_flop (
        .Q(), .Q_N(lift_n), .CLK(clk), .D(starting && !returning), .RESET_B(rst_n)
    );

    // bottom switches and drivers
    // drive is low from the rising edge of cycle 0 to that of cycle 4, and through
    // reset and priming. The request is high from the falling edge of cycle 0 to that
    // of cycle 3, and track_bottom is a latch that is transparent only while drive is
    // low, so the bottom switches close half a cycle after the drivers tri-state and
    // open half a cycle before they drive again.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            bottom_request <= 1'b1;
        else if (running)
            bottom_request <= cycle <= 4'd2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            drive <= 1'b0;
        else
            drive <= following >= 4'd4 && following <= LAST;

    always_latch
        if (!drive)
            track_bottom <= bottom_request;

    // comparator clock
    // comp_clk is a clock-gate output on the inverted clock, so it is glitch-free.
    sg13g2_lgcp_1 comp_clock_gate (
        .GCLK(comp_clk),
        .CLK (clk_n),
        .GATE(cycle >= 4'd4 && cycle <= LAST)
    );

    // dac lines
    // The dac and data flops run on a gated clock that comes later than clk, so the
    // counter would change their inputs before they take them. They decode the cycle
    // from a copy of next_cycle taken on the falling edge instead, which holds for half
    // a period on either side of their edge, and comp holds in the comparator's
    // set-reset latch until the next falling edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            upcoming <= PRIME_OPEN + 4'd1;
        else
            upcoming <= next_cycle;

    // The bottom-sampled lines keep their last level at the edge of cycle 0, where
    // drive tri-states them, and take the initial state at the edge of cycle 1, when
    // they are off. drive then enables them at cycle 4 on levels that have settled.
    sg13g2_lgcp_1 dac_clock_gate (
        .GCLK(dac_clk),
        .CLK (clk),
        .GATE((cycle >= 4'd4 && cycle <= LAST) || cycle == 4'd0)
    );

    always_ff @(posedge dac_clk or negedge rst_n)
        if (!rst_n) begin
            dp <= INITIAL;
            dn <= INITIAL;
        end else if (upcoming == 4'd0) begin
            dp <= (dp & BOTTOM_SAMPLED_P) | (INITIAL & ~BOTTOM_SAMPLED_P);
        end else if (upcoming == 4'd1) begin
            dp <= INITIAL;
            dn <= INITIAL;
        end else if (upcoming == LAST) begin
            if (comp)
                dn[16] <= 1'b0;
            else
                dp[16] <= 1'b0;
        end else begin
            for (int step = 1; step <= 8; step++)
                if (upcoming == 4'(4 + step)) begin
                    if (comp) begin
                        dp[2 * step - 2] <= 1'b1;
                        dn[2 * step - 1] <= 1'b0;
                    end else begin
                        dp[2 * step - 1] <= 1'b0;
                        dn[2 * step - 2] <= 1'b1;
                    end
                end
        end

    // result
    // decisions one to eight are read back from the p a halves and decision nine
    // from the n lsb, which saves nine flops. The dac lines return to their sampling
    // state on this same edge, so the data flops share the dac clock net and load
    // only when the conversion ends.
    always_ff @(posedge dac_clk or negedge rst_n)
        if (!rst_n)
            data <= '0;
        else if (upcoming == 4'd0)
            data <= {dp[0], dp[2], dp[4], dp[6], dp[8], dp[10], dp[12], dp[14], ~dn[16], comp};

    // first results after reset
    // The first seven results load data but leave valid low. An input change late in
    // a long reset kicks vcm through the n array, and vcm needs about five conversions
    // (tau near 0.7 us) to come back within 1 lsb after a full-scale one.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settling <= SETTLING;
        else if (cycle == LAST && settling != 3'd0)
            settling <= settling - 3'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= cycle == LAST && settling == 3'd0;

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

module sg13g2_dfrbp_1 (
    output logic Q,
    output logic Q_N,
    input  logic CLK,
    input  logic D,
    input  logic RESET_B
);

    always_ff @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= D;

    assign Q_N = ~Q;

endmodule
`endif
