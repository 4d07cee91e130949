`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 1000.0 / 14.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real QUARTER = PERIOD / 4.0;
    localparam int SHOWN = 20;

    // line levels of the datasheet: 1 holds a bottom at ground, 0 at vref
    localparam logic [16:0] INITIAL = 17'h1aaaa;
    localparam logic [16:0] BOTTOM_SAMPLED_P = 17'h1f000;
    localparam int TRACKING = -1;
    localparam int PRIME_FIRST = 14;
    localparam int PRIME_SECOND = 15;
    localparam int FIRST_VALID = 8;

    real vin = 0.0;
    logic clk = 1'b0;
    logic rst_n;
    logic [9:0] data;
    logic valid;

    adc_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .data(data), .valid(valid));

    always #(HALF) clk = ~clk;

    // run settings
    integer seed = 20261225;
    int target = 5000;

    // reference state
    int edges = 0;
    int results = 0;
    logic [9:0] decisions = '0;
    logic [9:0] expected_data = '0;
    logic expected_valid = 1'b0;
    logic [16:0] last_dp = INITIAL;
    logic [16:0] last_dn = INITIAL;
    realtime last_edge = 0.0;
    realtime reset_at = 0.0;

    // tallies
    int failures = 0;
    int conversions = 0;
    int resets = 0;
    int valid_pulses = 0;
    int valid_expected = 0;
    int zero_codes = 0;
    int full_codes = 0;
    int below_inputs = 0;
    int above_inputs = 0;
    int static_inputs = 0;
    int changing_inputs = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // stage after the latest rising edge: TRACKING before the release takes effect, the
    // two priming cycles, then the cycles k = 0 to 13 of each conversion
    function automatic int stage();
        if (!rst_n || edges < 2)
            return TRACKING;
        if (edges == 2)
            return PRIME_FIRST;
        if (edges == 3)
            return PRIME_SECOND;
        return (edges - 4) % 14;
    endfunction

    function automatic int units(input int line);
        return line < 16 ? 128 >> (line / 2) : 1;
    endfunction

    function automatic int vref_units(input logic [16:0] lines);
        int total = 0;
        for (int line = 0; line < 17; line++)
            if (!lines[line])
                total += units(line);
        return total;
    endfunction

    // successive approximation of the bench
    // A decided pair is wholly at ground on the p side and at vref on the n side after a
    // high decision, and the reverse after a low one. Undecided pairs keep their a half at
    // vref and their b half at ground. The lsb unit goes to vref on the n side after a high
    // ninth decision and on the p side after a low one.
    function automatic logic [33:0] reference_lines(input int decided, input logic [9:0] code);
        logic [16:0] p = INITIAL;
        logic [16:0] n = INITIAL;
        for (int pair = 0; pair < 8; pair++)
            if (pair < decided) begin
                p[2 * pair +: 2] = code[9 - pair] ? 2'b11 : 2'b00;
                n[2 * pair +: 2] = code[9 - pair] ? 2'b00 : 2'b11;
            end
        if (decided >= 9) begin
            if (code[1])
                n[16] = 1'b0;
            else
                p[16] = 1'b0;
        end
        return {p, n};
    endfunction

    // trial level of the next comparison in lsb: the bits decided so far and the next bit
    function automatic int trial(input int decided, input logic [9:0] code);
        int level = 0;
        for (int bit_index = 0; bit_index < decided; bit_index++)
            if (code[9 - bit_index])
                level += 512 >> bit_index;
        return decided < 10 ? level + (512 >> decided) : level;
    endfunction

    // reference updates on the clock
    always @(posedge clk) begin
        int now;
        last_edge = $realtime;
        if (rst_n) begin
            now = stage();
            if (now >= 4 && now <= 13) begin
                decisions[13 - now] = dut.logic_core.comp;
                if ((^dut.logic_core.comp) === 1'bx)
                    fail($sformatf("decision %0d unknown", now - 3));
            end
            expected_valid = 1'b0;
            if (now == 13) begin
                {last_dp, last_dn} = reference_lines(9, decisions);
                expected_data = decisions;
                results++;
                conversions++;
                expected_valid = results >= FIRST_VALID;
                if (expected_valid)
                    valid_expected++;
                if (decisions == 10'd0)
                    zero_codes++;
                if (decisions == 10'd1023)
                    full_codes++;
            end
            edges++;
        end
    end

    always @(negedge rst_n) begin
        reset_at = $realtime;
        edges = 0;
        results = 0;
        decisions = '0;
        expected_data = '0;
        expected_valid = 1'b0;
        last_dp = INITIAL;
        last_dn = INITIAL;
    end

    // checks a quarter period after each clock edge
    task automatic check(input logic high);
        int now;
        int decided;
        logic [16:0] want_dp;
        logic [16:0] want_dn;
        logic [9:0] code;
        now = stage();

        if ((^{data, valid}) === 1'bx)
            fail($sformatf("data %b valid %b unknown", data, valid));
        if (data !== expected_data)
            fail($sformatf("data %b, decisions %b", data, expected_data));
        if (valid !== (expected_valid && now == 0))
            fail($sformatf("valid %b in stage %0d after %0d results", valid, now, results));

        if (dut.logic_core.track_p !== (now == TRACKING || now == 1 || now == 2))
            fail($sformatf("track_p %b in stage %0d", dut.logic_core.track_p, now));
        if (dut.logic_core.lift_p !== dut.logic_core.track_p)
            fail($sformatf("lift_p %b in stage %0d", dut.logic_core.lift_p, now));
        if (dut.logic_core.track_n !== (now == TRACKING || (now >= 0 && now <= 2)))
            fail($sformatf("track_n %b in stage %0d", dut.logic_core.track_n, now));
        if (dut.logic_core.lift_n !== dut.logic_core.track_n)
            fail($sformatf("lift_n %b in stage %0d", dut.logic_core.lift_n, now));
        if (dut.logic_core.drive !== (now >= 4 && now <= 13))
            fail($sformatf("drive %b in stage %0d", dut.logic_core.drive, now));
        if (dut.logic_core.track_bottom !== (now == TRACKING || (high && now == PRIME_FIRST)
                                            || (high ? now >= 1 && now <= 3 : now >= 0 && now <= 2)))
            fail($sformatf("track_bottom %b in stage %0d", dut.logic_core.track_bottom, now));

        // a reset that lands in the low phase of a comparison cycle may cut its pulse short
        if ((rst_n || reset_at < last_edge)
            && dut.logic_core.comp_clk !== (!high && now >= 4 && now <= 13))
            fail($sformatf("comp_clk %b in stage %0d", dut.logic_core.comp_clk, now));

        // dac lines
        want_dp = INITIAL;
        want_dn = INITIAL;
        if (now == 0) begin
            want_dp = (last_dp & BOTTOM_SAMPLED_P) | (INITIAL & ~BOTTOM_SAMPLED_P);
            want_dn = last_dn;
        end else if (now >= 5 && now <= 13) begin
            decided = now - 4;
            code = decisions & ~(10'h3ff >> decided);
            {want_dp, want_dn} = reference_lines(decided, code);
        end
        if (dut.logic_core.dp !== want_dp || dut.logic_core.dn !== want_dn)
            fail($sformatf("dp %h dn %h in stage %0d, reference %h %h",
                           dut.logic_core.dp, dut.logic_core.dn, now, want_dp, want_dn));

        // charge balance of the lines against the trial level
        if (now >= 4 && now <= 13) begin
            decided = now - 4;
            code = decisions & ~(10'h3ff >> decided);
            if (vref_units(dut.logic_core.dp) - vref_units(dut.logic_core.dn)
                != 512 - trial(decided, code))
                fail($sformatf("dac difference %0d units after %0d decisions, trial %0d",
                               vref_units(dut.logic_core.dp) - vref_units(dut.logic_core.dn),
                               decided, trial(decided, code)));
            if (vref_units(dut.logic_core.dp) + vref_units(dut.logic_core.dn)
                != (decided >= 9 ? 511 : 510))
                fail($sformatf("dac common mode %0d units after %0d decisions",
                               vref_units(dut.logic_core.dp) + vref_units(dut.logic_core.dn),
                               decided));
        end
    endtask

    always @(posedge clk) begin
        #(QUARTER);
        check(1'b1);
    end

    always @(negedge clk) begin
        #(QUARTER);
        check(1'b0);
    end

    // data and valid move only on a rising clock edge or a reset
    always @(data or valid)
        if (rst_n && $realtime != last_edge)
            fail($sformatf("data %b or valid %b changed between clock edges", data, valid));

    always @(posedge valid)
        valid_pulses++;

    // stimulus
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // waits for a random point of the clock period kept 2 ns clear of either edge
    task automatic wait_off_edge();
        @(posedge clk);
        if (pick(0, 1))
            #(uniform(2.0, HALF - 2.0));
        else
            #(HALF + uniform(2.0, HALF - 2.0));
    endtask

    task automatic wait_conversion();
        int done;
        done = conversions;
        while (conversions == done)
            @(posedge clk);
    endtask

    task automatic count_input(input real value, input logic changing);
        if (value < 0.0)
            below_inputs++;
        if (value > 1.0)
            above_inputs++;
        if (changing)
            changing_inputs++;
        else
            static_inputs++;
    endtask

    task automatic reset_pulse();
        resets++;
        wait_off_edge();
        rst_n = 1'b0;
        #(uniform(0.2, 5.0) * PERIOD);
        wait_off_edge();
        rst_n = 1'b1;
        // a second reset during the priming cycles
        if (pick(0, 2) == 0) begin
            repeat (pick(0, 3)) @(posedge clk);
            resets++;
            wait_off_edge();
            rst_n = 1'b0;
            #(uniform(0.2, 2.0) * PERIOD);
            wait_off_edge();
            rst_n = 1'b1;
        end
    endtask

    // static inputs, random or at the ends of the range
    task automatic static_segment();
        real ends[10] = '{-0.3, -0.02, -1.0e-4, 0.0, 4.0e-4, 0.9993, 0.9999, 1.0, 1.02, 1.3};
        wait_off_edge();
        vin = pick(0, 1) ? uniform(0.0, 1.0) : ends[pick(0, 9)];
        repeat (pick(10, 40)) begin
            wait_conversion();
            count_input(vin, 1'b0);
        end
    endtask

    // a new input in every conversion, at a random point of its cycle
    task automatic changing_segment();
        repeat (pick(20, 80)) begin
            repeat (pick(0, 13)) @(posedge clk);
            wait_off_edge();
            vin = uniform(-0.2, 1.2);
            wait_conversion();
            count_input(vin, 1'b1);
        end
    endtask

    // a sine a little beyond both ends, moved every half period
    task automatic sine_segment();
        real frequency;
        real phase;
        int count;
        frequency = uniform(0.001, 0.45) / (14.0 * PERIOD);
        phase = uniform(0.0, 6.283);
        count = conversions + pick(20, 80);
        while (conversions < count) begin
            @(posedge clk or negedge clk);
            #(uniform(2.0, HALF - 2.0));
            vin = 0.5 + 0.53 * $sin(6.2831853 * frequency * $realtime + phase);
            if (clk && stage() == 3)
                count_input(vin, 1'b1);
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("conversions=%d", target));

        rst_n = 1'b0;
        #(3.3 * PERIOD);
        rst_n = 1'b1;
        while (conversions < target) begin
            case (pick(0, 9))
                0: reset_pulse();
                1, 2, 3: static_segment();
                4, 5, 6: changing_segment();
                default: sine_segment();
            endcase
        end
        wait_conversion();

        if (zero_codes == 0)
            fail("no conversion gave code 0");
        if (full_codes == 0)
            fail("no conversion gave code 1023");
        if (below_inputs == 0 || above_inputs == 0)
            fail("the inputs never passed both ends of the range");
        if (valid_pulses != valid_expected)
            fail($sformatf("%0d valid pulses for %0d valid results", valid_pulses, valid_expected));

        $display("bench conversions = %0d", conversions);
        $display("bench resets = %0d", resets);
        $display("bench valid_pulses = %0d", valid_pulses);
        $display("bench zero_codes = %0d", zero_codes);
        $display("bench full_codes = %0d", full_codes);
        $display("bench below_inputs = %0d", below_inputs);
        $display("bench above_inputs = %0d", above_inputs);
        $display("bench static_inputs = %0d", static_inputs);
        $display("bench changing_inputs = %0d", changing_inputs);
        $display("bench failures = %0d", failures);
        $finish;
    end

endmodule
