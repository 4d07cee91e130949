`timescale 1ns / 1ps

module adc_model #(
    parameter PARAMETERS = "",
    parameter logic [16:0] BOTTOM_SAMPLED_P = 17'h1f000
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] data,
    output logic       valid
);

    logic        comp;
    logic        track_p;
    logic        track_n;
    logic        track_bottom;
    logic        drive;
    logic        lift_p;
    logic        lift_n;
    logic        comp_clk;
    logic [16:0] dp;
    logic [16:0] dn;

    // the logic and the charge model must agree on the bottom-sampled p lines
    sar_logic #(
        .BOTTOM_SAMPLED_P(BOTTOM_SAMPLED_P)
    ) logic_core (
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

    adc_analog #(
        .PARAMETERS      (PARAMETERS),
        .BOTTOM_SAMPLED_P(BOTTOM_SAMPLED_P)
    ) analog (
        .vin         (vin),
        .clk         (clk),
        .rst_n       (rst_n),
        .track_p     (track_p),
        .track_n     (track_n),
        .track_bottom(track_bottom),
        .drive       (drive),
        .lift_p      (lift_p),
        .lift_n      (lift_n),
        .comp_clk    (comp_clk),
        .dp          (dp),
        .dn          (dn),
        .comp        (comp)
    );

endmodule

// Charge model of both arrays, their switches, vcm_ref and the comparator. Every
// bottom is an element with its capacitance to its top plate; a top plate keeps
// its charge while its switch is open, and its voltage is solved from that charge
// and the bottoms whenever a line moves. Units are volts, farads, ohms and seconds.
module adc_analog #(
    parameter PARAMETERS = "",
    parameter logic [16:0] BOTTOM_SAMPLED_P = 17'h1f000
) (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        track_p,
    input  logic        track_n,
    input  logic        track_bottom,
    input  logic        drive,
    input  logic        lift_p,
    input  logic        lift_n,
    input  logic        comp_clk,
    input  logic [16:0] dp,
    input  logic [16:0] dn,
    output logic        comp = 1'b0
);

    localparam int LINES = 17;
    localparam int P_LIFT = 17;
    localparam int P_BALANCE = 18;
    localparam int N_FIRST = 19;
    localparam int N_LIFT = N_FIRST + LINES;
    localparam int ELEMENTS = N_LIFT + 1;
    localparam int POINTS = 16;

    localparam int DRIVEN = 0;
    localparam int TRACKING = 1;
    localparam int FLOATING = 2;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real UNIT = 12.21e-15;

    // design values, replaced by the parameter file
    real vref = 1.0;
    real temperature = 300.15;
    real r_source = 200.0;
    real cap [0:ELEMENTS-1];
    real fixed [0:1];
    real ron_volt [0:POINTS-1];
    real ron_top [0:2*POINTS-1];
    real ron_bottom [0:ELEMENTS*POINTS-1];
    integer ron_points = 3;
    real inject [0:2*POINTS-1];
    real rise_top [0:1];
    real rise_bottom = 30e-9;
    real cg_volt [0:POINTS-1];
    real cg_cap [0:POINTS-1];
    real cg_charge [0:POINTS-1];
    integer cg_points = 3;
    real vcm_thevenin = 0.5;
    real vcm_resistance = 50e3;
    real vcm_cap = 20.25e-12;
    real boot_n_close = 25e-15;
    real boot_n_open = 25e-15;
    real offset = 0.0;
    real noise = 200e-6;
    real decision_1mv = 4e-9;
    real decision_slope = 0.35e-9;
    real decision_floor = 1e-9;
    real step = 2e-9;
    integer seed = 1;
    real noise_scale = 1.0;

    // state
    integer mode [0:ELEMENTS-1];
    integer side_of [0:ELEMENTS-1];
    logic sampled [0:ELEMENTS-1];
    real bottom [0:ELEMENTS-1];
    real held [0:ELEMENTS-1];
    real g_top [0:2*POINTS-1];
    real g_group [0:2*POINTS-1];
    real group_cap [0:1];
    real group_volt [0:1];
    real base_cap [0:1];
    real base_charge [0:1];
    real tracked_charge [0:1];
    real charge [0:1];
    real top [0:1];
    real sense [0:1];
    logic switch_on [0:1];
    real closed_at [0:1];
    real bottom_closed_at = 0.0;
    logic connected = 1'b0;
    logic equalized = 1'b0;
    logic conducting = 1'b0;
    real vcm;
    real vin_held;
    real vin_pin;
    real last = 0.0;
    logic ready = 1'b0;
    logic watching = 1'b0;
    real clock_rise = 0.0;
    real half_period = 35.714e-9;

    // figures read by the benches
    real top_low = 1e9;
    real top_high = -1e9;
    real top_p;
    real top_n;
    real vcm_sampled;
    real decided [0:1];

    // level of a driver from vref: a low data line puts its bottom at vref
    function real level(input integer element);
        logic low;
        if (element == P_BALANCE)
            low = 1'b0;
        else if (element == P_LIFT)
            low = lift_p !== 1'b1;
        else if (element == N_LIFT)
            low = lift_n !== 1'b1;
        else if (element >= N_FIRST)
            low = dn[element - N_FIRST] !== 1'b1;
        else
            low = dp[element] !== 1'b1;
        level = low ? vref : 0.0;
    endfunction

    // tables
    function integer segment(input real volt);
        integer k;
        k = 0;
        while (k < ron_points - 2 && volt > ron_volt[k + 1])
            k = k + 1;
        segment = k;
    endfunction

    function real share(input real volt, input integer k);
        real fraction;
        fraction = (volt - ron_volt[k]) / (ron_volt[k + 1] - ron_volt[k]);
        share = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
    endfunction

    function real gate_cap(input real volt);
        integer k;
        real fraction;
        if (volt <= cg_volt[0])
            gate_cap = cg_cap[0];
        else if (volt >= cg_volt[cg_points - 1])
            gate_cap = cg_cap[cg_points - 1];
        else begin
            k = 0;
            while (volt > cg_volt[k + 1])
                k = k + 1;
            fraction = (volt - cg_volt[k]) / (cg_volt[k + 1] - cg_volt[k]);
            gate_cap = cg_cap[k] + fraction * (cg_cap[k + 1] - cg_cap[k]);
        end
    endfunction

    // charge of the switched comparator input from 0 V, the integral of gate_cap
    function real gate_charge(input real volt);
        integer k;
        if (volt <= cg_volt[0])
            gate_charge = cg_charge[0] + cg_cap[0] * (volt - cg_volt[0]);
        else if (volt >= cg_volt[cg_points - 1])
            gate_charge = cg_charge[cg_points - 1] + cg_cap[cg_points - 1] * (volt - cg_volt[cg_points - 1]);
        else begin
            k = 0;
            while (volt > cg_volt[k + 1])
                k = k + 1;
            gate_charge = cg_charge[k] + 0.5 * (volt - cg_volt[k]) * (cg_cap[k] + gate_cap(volt));
        end
    endfunction

    function real gate_voltage(input real target);
        integer iteration;
        real volt;
        volt = 0.5 * vref;
        for (iteration = 0; iteration < 8; iteration++)
            volt = volt - (gate_charge(volt) - target) / gate_cap(volt);
        gate_voltage = volt;
    endfunction

    task prepare_tables;
        integer k, element;
        cg_charge[0] = cg_cap[0] * cg_volt[0];
        for (k = 1; k < cg_points; k++)
            cg_charge[k] = cg_charge[k - 1] + 0.5 * (cg_volt[k] - cg_volt[k - 1]) * (cg_cap[k] + cg_cap[k - 1]);
        for (k = 0; k < ron_points; k++) begin
            g_top[k] = 1.0 / ron_top[k];
            g_top[POINTS + k] = 1.0 / ron_top[POINTS + k];
            g_group[k] = 0.0;
            g_group[POINTS + k] = 0.0;
            for (element = 0; element < ELEMENTS; element++)
                if (sampled[element])
                    g_group[side_of[element] * POINTS + k] = g_group[side_of[element] * POINTS + k]
                        + 1.0 / ron_bottom[element * POINTS + k];
        end
    endtask

    // top plates
    // The charge of a plate is C V over its fixed part, C_i (V - V_i) over driven and
    // tracking bottoms and C_i held_i over floating ones, plus the comparator input
    // while it is joined. base_cap and base_charge hold the parts that change only
    // when a line does. The tracking bottoms of a side move as one group, with their
    // capacitances and switch conductances summed: every line is within a few of its
    // time constants of vin long before the bottom switches open, and the top plates
    // see only the sum of their charges.
    task collect;
        integer element, side;
        for (side = 0; side < 2; side++) begin
            base_cap[side] = fixed[side];
            base_charge[side] = 0.0;
            group_cap[side] = 0.0;
        end
        for (element = 0; element < ELEMENTS; element++) begin
            side = side_of[element];
            if (mode[element] == FLOATING)
                base_charge[side] = base_charge[side] - cap[element] * held[element];
            else begin
                base_cap[side] = base_cap[side] + cap[element];
                if (mode[element] == DRIVEN)
                    base_charge[side] = base_charge[side] + cap[element] * bottom[element];
                else
                    group_cap[side] = group_cap[side] + cap[element];
            end
        end
        for (side = 0; side < 2; side++)
            tracked_charge[side] = group_cap[side] * group_volt[side];
        conducting = switch_on[0] || switch_on[1] || group_cap[0] > 0.0 || group_cap[1] > 0.0;
    endtask

    function real plate_voltage(input integer side);
        integer iteration;
        real total, volt;
        total = charge[side] + base_charge[side] + tracked_charge[side];
        volt = total / base_cap[side];
        if (connected)
            for (iteration = 0; iteration < 6; iteration++)
                volt = volt - (base_cap[side] * volt + gate_charge(volt) - total) / (base_cap[side] + gate_cap(volt));
        plate_voltage = volt;
    endfunction

    function real plate_charge(input integer side, input real volt);
        plate_charge = base_cap[side] * volt - base_charge[side] - tracked_charge[side]
            + (connected ? gate_charge(volt) : 0.0);
    endfunction

    task settle_tops;
        top[0] = plate_voltage(0);
        top[1] = plate_voltage(1);
        top_p = top[0];
        top_n = top[1];
        if (watching) begin
            if (top[0] < top_low) top_low = top[0];
            if (top[1] < top_low) top_low = top[1];
            if (top[0] > top_high) top_high = top[0];
            if (top[1] > top_high) top_high = top[1];
        end
    endtask

    function real ramp(input real now, input real since, input real rise);
        if (rise <= 0.0)
            ramp = 1.0;
        else if (now <= since)
            ramp = 0.0;
        else if (now - since >= rise)
            ramp = 1.0;
        else
            ramp = (now - since) / rise;
    endfunction

    function real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // tracking
    // One step of length h. The bottoms and the shared vin pin go by backward Euler; the
    // top plates, which set the tracking bandwidth, relax exactly toward vin and vcm.
    task track_step(input real now, input real h, input real source);
        integer side, k;
        real numerator, denominator, x, fraction, bottom_ramp, g_p, g_n, c_series, moved;
        real conductance [0:1];

        k = segment(vin_pin);
        fraction = share(vin_pin, k);
        bottom_ramp = ramp(now, bottom_closed_at, rise_bottom);
        numerator = source / r_source;
        denominator = 1.0 / r_source;
        for (side = 0; side < 2; side++) begin
            conductance[side] = 0.0;
            if (group_cap[side] > 0.0) begin
                conductance[side] = bottom_ramp * (g_group[side * POINTS + k]
                    + fraction * (g_group[side * POINTS + k + 1] - g_group[side * POINTS + k]));
                numerator = numerator + conductance[side] * group_volt[side];
                denominator = denominator + conductance[side];
            end
        end
        g_p = 0.0;
        if (switch_on[0])
            g_p = ramp(now, closed_at[0], rise_top[0]) * (g_top[k] + fraction * (g_top[k + 1] - g_top[k]));
        vin_pin = (numerator + g_p * top[0]) / (denominator + g_p);

        for (side = 0; side < 2; side++)
            if (group_cap[side] > 0.0) begin
                x = h * conductance[side] / group_cap[side];
                group_volt[side] = group_volt[side] + (vin_pin - group_volt[side]) * x / (1.0 + x);
                tracked_charge[side] = group_cap[side] * group_volt[side];
            end
        top[0] = plate_voltage(0);
        top[1] = plate_voltage(1);

        if (g_p > 0.0)
            charge[0] = charge[0] + base_cap[0] * (vin_pin - top[0]) * (1.0 - $exp(-h * g_p / base_cap[0]));
        if (switch_on[1]) begin
            k = segment(vcm);
            fraction = share(vcm, k);
            g_n = ramp(now, closed_at[1], rise_top[1])
                * (g_top[POINTS + k] + fraction * (g_top[POINTS + k + 1] - g_top[POINTS + k]));
            c_series = base_cap[1] * vcm_cap / (base_cap[1] + vcm_cap);
            moved = c_series * (vcm - top[1]) * (1.0 - $exp(-h * g_n / c_series));
            charge[1] = charge[1] + moved;
            vcm = vcm - moved / vcm_cap;
        end
        vcm = vcm_thevenin + (vcm - vcm_thevenin) * $exp(-h / (vcm_resistance * vcm_cap));
        settle_tops();
    endtask

    // The input is taken as a straight line between its values at the last call and now.
    task advance(input real now);
        real start, h, middle;
        start = last;
        if (!conducting) begin
            if (now > last)
                vcm = vcm_thevenin + (vcm - vcm_thevenin) * $exp(-(now - last) / (vcm_resistance * vcm_cap));
        end else
            while (now - last > 1e-15) begin
                h = now - last < step ? now - last : step;
                middle = last + 0.5 * h;
                last = last + h;
                track_step(last, h, vin_held + (vin - vin_held) * (middle - start) / (now - start));
            end
        last = now;
        vin_held = vin;
    endtask

    // line events
    task reconcile(input real now);
        integer element, side, new_mode, k;
        real present, fraction;
        real entering [0:1];
        logic top_on [0:1];
        logic joined;

        // the comparator's input switches let go before anything moves at k = 0
        joined = drive === 1'b1;
        if (connected && !joined) begin
            for (side = 0; side < 2; side++) begin
                charge[side] = charge[side] - gate_charge(top[side]);
                sense[side] = top[side];
            end
            connected = 1'b0;
        end

        entering[0] = 0.0;
        entering[1] = 0.0;
        for (element = 0; element < ELEMENTS; element++) begin
            side = side_of[element];
            present = mode[element] == FLOATING ? top[side] - held[element]
                : mode[element] == TRACKING ? group_volt[side] : bottom[element];
            if (!sampled[element] || drive === 1'b1)
                new_mode = DRIVEN;
            else if (track_bottom === 1'b1)
                new_mode = TRACKING;
            else
                new_mode = FLOATING;
            if (new_mode == TRACKING && mode[element] != TRACKING)
                bottom_closed_at = now;
            if (new_mode == TRACKING)
                entering[side] = entering[side] + cap[element] * present;
            mode[element] = new_mode;
            if (new_mode == FLOATING)
                held[element] = top[side] - present;
            else
                bottom[element] = new_mode == TRACKING ? present : level(element);
        end
        collect();
        for (side = 0; side < 2; side++)
            if (group_cap[side] > 0.0)
                group_volt[side] = entering[side] / group_cap[side];

        // top switches; each opening leaves its plate with kT/C of noise and the
        // charge that the switch injects
        top_on[0] = track_p === 1'b1;
        top_on[1] = track_n === 1'b1;
        for (side = 0; side < 2; side++) begin
            if (top_on[side] && !switch_on[side]) begin
                closed_at[side] = now;
                if (side == 1)
                    vcm = vcm - boot_n_close / vcm_cap;
            end
            if (!top_on[side] && switch_on[side]) begin
                k = segment(side ? vcm : vin_pin);
                fraction = share(side ? vcm : vin_pin, k);
                charge[side] = charge[side] + noise_scale * gauss()
                    * $sqrt(BOLTZMANN * temperature * base_cap[side])
                    + inject[side * POINTS + k] + fraction * (inject[side * POINTS + k + 1] - inject[side * POINTS + k]);
                if (side == 1) begin
                    vcm_sampled = vcm;
                    vcm = vcm - boot_n_open / vcm_cap;
                end
            end
            switch_on[side] = top_on[side];
        end

        // the preamp gates are shorted together while top_p tracks
        if (!joined && track_p === 1'b1 && !equalized) begin
            sense[0] = gate_voltage(0.5 * (gate_charge(sense[0]) + gate_charge(sense[1])));
            sense[1] = sense[0];
        end
        equalized = track_p === 1'b1;

        if (joined && !connected) begin
            for (side = 0; side < 2; side++)
                charge[side] = charge[side] + gate_charge(sense[side]);
            connected = 1'b1;
        end
        collect();
        settle_tops();
    endtask

    // parameter file: one "name index value" a line
    task set_parameter(input reg [8*32-1:0] name, input integer index, input real value);
        if (index < 0 || index >= (name == "ron_bottom_p" || name == "ron_bottom_n" ? LINES * POINTS
                                   : name == "cap_p" || name == "cap_n" ? LINES : POINTS))
            $fatal(1, "adc_model: index %0d of %0s is out of range", index, name);
        case (name)
            "vref": vref = value;
            "temperature": temperature = value;
            "r_source": r_source = value;
            "cap_p": cap[index] = value;
            "cap_n": cap[N_FIRST + index] = value;
            "cap_p_lift": cap[P_LIFT] = value;
            "cap_p_balance": cap[P_BALANCE] = value;
            "cap_n_lift": cap[N_LIFT] = value;
            "fixed_p": fixed[0] = value;
            "fixed_n": fixed[1] = value;
            "ron_points": ron_points = $rtoi(value);
            "ron_volt": ron_volt[index] = value;
            "ron_top_p": ron_top[index] = value;
            "ron_top_n": ron_top[POINTS + index] = value;
            "inject_p": inject[index] = value;
            "inject_n": inject[POINTS + index] = value;
            "ron_bottom_p": ron_bottom[index] = value;
            "ron_bottom_p_balance": ron_bottom[P_BALANCE * POINTS + index] = value;
            "ron_bottom_n": ron_bottom[N_FIRST * POINTS + index] = value;
            "rise_top_p": rise_top[0] = value;
            "rise_top_n": rise_top[1] = value;
            "rise_bottom": rise_bottom = value;
            "cg_points": cg_points = $rtoi(value);
            "cg_volt": cg_volt[index] = value;
            "cg_cap": cg_cap[index] = value;
            "vcm_thevenin": vcm_thevenin = value;
            "vcm_resistance": vcm_resistance = value;
            "vcm_cap": vcm_cap = value;
            "boot_n_close": boot_n_close = value;
            "boot_n_open": boot_n_open = value;
            "offset": offset = value;
            "noise": noise = value;
            "decision_1mv": decision_1mv = value;
            "decision_slope": decision_slope = value;
            "decision_floor": decision_floor = value;
            "step": step = value;
            "seed": seed = $rtoi(value);
            default: $fatal(1, "adc_model: unknown parameter %0s", name);
        endcase
    endtask

    task load(input reg [8*256-1:0] path);
        integer file, count, index;
        reg [8*32-1:0] name;
        reg [8*256-1:0] text;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot read %0s", path);
        while (!$feof(file)) begin
            text = 0;
            count = $fgets(text, file);
            if (count > 0) begin
                count = $sscanf(text, "%s %d %f", name, index, value);
                if (count == 3)
                    set_parameter(name, index, value);
                else if (count > 0)
                    $fatal(1, "adc_model: unreadable line in %0s: %0s", path, text);
            end
        end
        $fclose(file);
    endtask

    task defaults;
        integer line, k, element;
        real width;
        for (line = 0; line < LINES; line++) begin
            cap[line] = UNIT * (line < 16 ? 128 >> (line / 2) : 1);
            cap[N_FIRST + line] = cap[line];
        end
        cap[P_LIFT] = UNIT;
        cap[P_BALANCE] = 2 * UNIT;
        cap[N_LIFT] = UNIT;
        fixed[0] = 9.4 * UNIT;
        fixed[1] = 5.4 * UNIT;

        ron_volt[0] = 0.0;
        ron_volt[1] = 0.5;
        ron_volt[2] = 1.0;
        ron_top[0] = 700.0;
        ron_top[1] = 900.0;
        ron_top[2] = 1300.0;
        for (k = 0; k < 3; k++) begin
            ron_top[POINTS + k] = ron_top[1];
            inject[k] = 0.0;
            inject[POINTS + k] = 0.0;
        end
        // bottom switches of 0.5, 0.25 and 0.15 um for 128, 64 and fewer units
        for (element = 0; element < ELEMENTS; element++) begin
            line = element >= N_FIRST ? element - N_FIRST : element;
            width = line < 2 ? 0.5 : line < 4 ? 0.25 : 0.15;
            for (k = 0; k < 3; k++)
                ron_bottom[element * POINTS + k] = ron_top[k] / width;
        end
        rise_top[0] = 16e-9;
        rise_top[1] = 2e-9;

        cg_volt[0] = 0.0;
        cg_volt[1] = 0.5;
        cg_volt[2] = 1.0;
        cg_cap[0] = 18e-15;
        cg_cap[1] = 60e-15;
        cg_cap[2] = 113e-15;
    endtask

    reg [8*256-1:0] path;

    initial begin
        for (int element = 0; element < ELEMENTS; element++) begin
            side_of[element] = element >= N_FIRST;
            if (element == P_LIFT || element == N_LIFT)
                sampled[element] = 1'b0;
            else if (element == P_BALANCE || element >= N_FIRST)
                sampled[element] = 1'b1;
            else
                sampled[element] = BOTTOM_SAMPLED_P[element];
        end
        defaults();
        path = PARAMETERS;
        if ($value$plusargs("parameters=%s", path) || path != 0)
            load(path);
        if (ron_points < 2 || ron_points > POINTS || cg_points < 2 || cg_points > POINTS)
            $fatal(1, "adc_model: tables of %0d and %0d points", ron_points, cg_points);
        if ($test$plusargs("noiseless"))
            noise_scale = 0.0;
        prepare_tables();

        // wait for the bench's first input, then start as after a long reset: every
        // plate at its tracking value and vcm at its divider
        #0.001;
        vcm = vcm_thevenin;
        vin_held = vin;
        vin_pin = vin;
        for (int element = 0; element < ELEMENTS; element++) begin
            mode[element] = sampled[element] ? TRACKING : DRIVEN;
            bottom[element] = sampled[element] ? vin : level(element);
        end
        group_volt[0] = vin;
        group_volt[1] = vin;
        switch_on[0] = 1'b1;
        switch_on[1] = 1'b1;
        closed_at[0] = -1.0;
        closed_at[1] = -1.0;
        bottom_closed_at = -1.0;
        sense[0] = 0.5 * vref;
        sense[1] = 0.5 * vref;
        charge[0] = 0.0;
        charge[1] = 0.0;
        collect();
        charge[0] = plate_charge(0, vin);
        charge[1] = plate_charge(1, vcm);
        settle_tops();
        last = $realtime * 1e-9;
        ready = 1'b1;
        reconcile(last);
    end

    always @(track_p, track_n, track_bottom, drive, lift_p, lift_n, dp, dn)
        if (ready) begin
            advance($realtime * 1e-9);
            reconcile($realtime * 1e-9);
        end

    // steps of its own while a switch conducts
    always begin
        wait (conducting);
        #(step * 1e9);
        advance($realtime * 1e-9);
    end

    // extremes are taken from the release of rst_n on
    always @(rst_n)
        if (ready) begin
            advance($realtime * 1e-9);
            watching = rst_n === 1'b1;
        end

    always @(posedge clk)
        clock_rise = $realtime * 1e-9;

    always @(negedge clk)
        if (clock_rise > 0.0)
            half_period = $realtime * 1e-9 - clock_rise;

    // comparator
    // A decision that takes longer than the half period before the logic reads it
    // leaves the set-reset latch holding the last one.
    real difference, decision;

    always @(posedge comp_clk)
        if (ready) begin
            advance($realtime * 1e-9);
            decided[0] = decided[1];
            decided[1] = top[0] - top[1];
            difference = decided[1] - offset + noise_scale * noise * gauss();
            decision = decision_1mv - decision_slope * $ln(((difference < 0.0 ? -difference : difference) + 1e-18) / 1e-3);
            if (decision < decision_floor)
                decision = decision_floor;
            if (decision < half_period)
                comp <= #(decision * 1e9) difference > 0.0;
        end

endmodule
