`timescale 1ns / 1ps

// d_cosim needs one input vector and one output vector
module sar_logic_cosim (
    input  logic [2:0]  inputs,
    output logic [50:0] outputs
);

    logic        track_p;
    logic        track_n;
    logic        track_bottom;
    logic        drive;
    logic        lift;
    logic        comp_clk;
    logic [16:0] dp;
    logic [16:0] dn;
    logic [9:0]  data;
    logic        valid;

    sar_logic logic_core (
        .clk         (inputs[2]),
        .rst_n       (inputs[1]),
        .comp        (inputs[0]),
        .track_p     (track_p),
        .track_n     (track_n),
        .track_bottom(track_bottom),
        .drive       (drive),
        .lift        (lift),
        .comp_clk    (comp_clk),
        .dp          (dp),
        .dn          (dn),
        .data        (data),
        .valid       (valid)
    );

    assign outputs = {track_p, track_n, track_bottom, drive, lift, comp_clk, dp, dn, data, valid};

endmodule
