`timescale 1ns / 1ps

module adc_model_tb;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real RELEASE = 100.0;

    real vin = 0.0;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [9:0] data;
    logic valid;

    adc_model dut (
        .vin  (vin),
        .clk  (clk),
        .rst_n(rst_n),
        .data (data),
        .valid(valid)
    );

    reg [8*256-1:0] out_path;
    integer out;
    integer cycles = 0;
    integer points = 4096;
    integer skip = 7;
    integer results = 1;
    real centre = 0.5;
    real amplitude = 0.0;
    real level = 0.0;
    real from_level = 0.0;
    real to_level = 0.0;
    logic stepping = 1'b0;
    real frequency;
    real edge_time;
    real step_time = 1e12;
    integer found = 0;
    integer recorded = 0;
    integer wanted;
    integer falls = 0;

    // clock edges on absolute times, so that the conversion period stays exactly 1 us
    initial begin
        edge_time = RELEASE + 0.5 * PERIOD;
        #(edge_time);
        forever begin
            clk = ~clk;
            edge_time = edge_time + 0.5 * PERIOD;
            #(edge_time - $realtime);
        end
    end

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "adc_model_tb: +out=FILE is missing");
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "adc_model_tb: cannot write %0s", out_path);
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("results=%d", results));
        void'($value$plusargs("centre=%f", centre));
        void'($value$plusargs("amplitude=%f", amplitude));
        if ($value$plusargs("cycles=%d", cycles)) begin
            frequency = cycles / (points * 1000.0);
            wanted = skip + points;
        end else if ($value$plusargs("vin=%f", level)) begin
            from_level = level;
            to_level = level;
            wanted = results;
        end else if ($value$plusargs("from=%f", from_level) && $value$plusargs("to=%f", to_level)) begin
            stepping = 1'b1;
            wanted = results;
        end else
            $fatal(1, "adc_model_tb: give +cycles, +vin or +from and +to");

        // rst_n is asserted by an edge, as at power-on
        #1 rst_n = 1'b0;
        #(RELEASE - 1) rst_n = 1'b1;
    end

    // input
    initial begin
        if (cycles > 0)
            forever begin
                vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime);
                #1;
            end
        else begin
            vin = from_level;
            wait (step_time < 1e11);
            #(step_time - $realtime) vin = to_level;
        end
    end

    // a step comes in the hold of the first conversion, a cycle after its sampling instant
    always @(negedge dut.track_p)
        if (rst_n === 1'b1) begin
            falls = falls + 1;
            if (stepping && falls == 2)
                step_time = $realtime + PERIOD;
        end

    // a result loads on the clock edge that ends cycle 13
    always @(posedge clk)
        if (rst_n === 1'b1 && dut.logic_core.running && dut.logic_core.cycle == 4'd13) begin
            @(negedge clk);
            found = found + 1;
            if (cycles > 0 && found > skip && valid !== 1'b1)
                $fatal(1, "adc_model_tb: result %0d is recorded with valid low", found);
            if (cycles == 0 || found > skip) begin
                $fwrite(out, "result %0d %0d %0d %.9f %.9e %.9e\n", found, data, valid, dut.analog.vcm_sampled,
                        dut.analog.decided[0], dut.analog.decided[1]);
                recorded = recorded + 1;
            end
            if (found == wanted) begin
                $fwrite(out, "top_low %.9f\n", dut.analog.top_low);
                $fwrite(out, "top_high %.9f\n", dut.analog.top_high);
                $fclose(out);
                $finish;
            end
        end

endmodule
