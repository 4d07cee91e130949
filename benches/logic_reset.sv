`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real QUARTER = PERIOD / 4.0;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic comp = 1'b0;
    logic track_p;
    logic track_n;
    logic track_bottom;
    logic drive;
    logic lift_p;
    logic lift_n;
    logic comp_clk;
    logic [16:0] dp;
    logic [16:0] dn;
    logic [9:0] data;
    logic valid;

    sar_logic dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .comp        (comp),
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

    wire [51:0] outputs = {track_p, track_n, track_bottom, drive, lift_p, lift_n, comp_clk,
                           dp, dn, data, valid};

    always #(HALF) clk = ~clk;

    integer seed = 1225;
    int points = 48;

    int unknown_bits = 0;
    int power_up_unknowns = 0;
    int failures = 0;
    int samples = 0;
    int resets = 0;
    int edges = 0;
    logic checking = 1'b0;

    // comparator decisions at random
    always @(negedge clk) begin
        #(1.0);
        comp = $random(seed);
    end

    // the clock gates have no reset, so comp_clk is unknown until the clock has been high
    // once; counting starts at the first rising edge of the first reset
    always @(posedge clk)
        if (!rst_n)
            checking = 1'b1;

    always @(posedge clk)
        if (rst_n)
            edges++;

    task automatic sample(input string where);
        int count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        samples++;
        if (!checking) begin
            power_up_unknowns += count;
        end else begin
            if (count > 0 && unknown_bits < SHOWN)
                $display("UNKNOWN at %0.1f ns (%s): %0d bits in %b", $realtime, where, count,
                         outputs);
            unknown_bits += count;
            if (!rst_n && (data !== '0 || valid !== 1'b0)) begin
                failures++;
                if (failures <= SHOWN)
                    $display("FAIL at %0.1f ns: data %b valid %b in reset", $realtime, data,
                             valid);
            end
        end
    endtask

    always @(outputs)
        sample("change");

    always @(posedge clk) begin
        #(QUARTER);
        sample("high phase");
    end

    always @(negedge clk) begin
        #(QUARTER);
        sample("low phase");
    end

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // a random delay into the clock period, 1 ns clear of either edge
    function automatic real off_edge_delay();
        real delay;
        delay = uniform(1.0, PERIOD - 1.0);
        if (delay > HALF - 1.0 && delay < HALF + 1.0)
            delay += 2.0;
        return delay;
    endfunction

    task automatic off_edge();
        @(posedge clk);
        #(off_edge_delay());
    endtask

    task automatic assert_reset(input real cycles);
        resets++;
        rst_n = 1'b0;
        #(0.01);
        sample("assertion");
        #(cycles * PERIOD);
        off_edge();
        rst_n = 1'b1;
        edges = 0;
        #(0.01);
        sample("release");
    endtask

    // a pulse that ends before the next clock edge
    task automatic short_reset();
        resets++;
        @(posedge clk or negedge clk);
        #(uniform(1.0, 5.0));
        rst_n = 1'b0;
        #(0.01);
        sample("assertion");
        #(uniform(1.0, HALF - 8.0));
        rst_n = 1'b1;
        edges = 0;
        #(0.01);
        sample("release");
    endtask

    // waits until the given rising edge after the release, then a random part of that cycle
    task automatic after_edges(input int count);
        while (edges < count)
            @(posedge clk);
        #(off_edge_delay());
    endtask

    initial begin
        int kind;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("points=%d", points));

        // power-up in reset
        rst_n = 1'b0;
        resets++;
        #(3.5 * PERIOD);
        off_edge();
        rst_n = 1'b1;
        edges = 0;

        // reset points: mid-conversion, priming, tracking, and pulses between two edges
        for (int point = 0; point < points; point++) begin
            kind = point % 4;
            case (kind)
                0: after_edges(4 + 14 * pick(0, 9) + pick(4, 13));
                1: after_edges(pick(0, 3));
                2: after_edges(4 + 14 * pick(0, 9) + pick(0, 3));
                default: after_edges(pick(0, 4 + 14 * 2));
            endcase
            if (kind == 3)
                short_reset();
            else
                assert_reset(uniform(0.2, 4.0));
        end

        // a full run of results after the last release
        after_edges(4 + 14 * 10);

        $display("reset resets = %0d", resets);
        $display("reset samples = %0d", samples);
        $display("reset power_up_unknowns = %0d", power_up_unknowns);
        $display("reset unknown_bits = %0d", unknown_bits);
        $display("reset failures = %0d", failures);
        $finish;
    end

endmodule
