`timescale 1ns / 1ps

// ports come as vectors, since a d_cosim model built by Verilator has its ports
// reordered, and no vector is wider than 32 bits, since the ngspice shim tests
// each output bit with an int shift
module sar_logic_cosim (
    input  logic [2:0]  inputs,
    output logic [26:0] outputs_analog,
    output logic [24:0] outputs_digital
);

    logic        track_p;
    logic        track_n;
    logic        track_bottom;
    logic        drive;
    logic        lift_p;
    logic        lift_n;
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
        .lift_p      (lift_p),
        .lift_n      (lift_n),
        .comp_clk    (comp_clk),
        .dp          (dp),
        .dn          (dn),
        .data        (data),
        .valid       (valid)
    );

    assign outputs_analog = {track_p, track_n, track_bottom, drive, lift_p, lift_n, comp_clk, dp, dn[16:14]};
    assign outputs_digital = {dn[13:0], data, valid};

endmodule
