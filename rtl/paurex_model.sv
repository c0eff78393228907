`timescale 1ns / 1ps

// Real-number model of the paurex regulator. Its parameters come from block runs at one corner and
// are read at time 0 from the file named by +model_params=FILE.
module paurex_model (
    input  real        vdd,
    input  real        vref,
    input  real        iload,
    input  logic       en_bias,
    input  logic       en_amp,
    input  logic       en_ctl,
    input  logic [3:0] trim,
    output real        vout,
    output real        ipass
);

    // explicit euler at 1 ns; the fastest poles, the driver's on the gate and the node's with xmz fully
    // on, are near 5 ns
    localparam real StepNs = 1.0;
    localparam real Step   = 1e-9;

    localparam int MaxGate    = 512;
    localparam int MaxOutput  = 8;
    localparam int MaxLimit   = 256;
    localparam int Parameters = 44;

    // amplifier
    real gm = 0.0, ro = 0.0, cnode = 0.0, mirror_tau = 0.0, offset = 0.0, node_zero = 0.0;
    real isink = 0.0, isource = 0.0;
    // driver and gate
    real driver_up = 0.0, driver_ceiling = 0.0, driver_gm = 0.0, driver_shift = 0.0, cgate = 0.0;
    // controller
    real arc_ratio = 0.0, load_term = 0.0, ctl_offset = 0.0;
    // load-tracking zero: xcz, xmz's saturation current as its logarithm, its slope factor, the switch
    real zero_capacitance = 0.0, zero_plate = -1.0, zero_slope = 0.0, zero_gate_step = 0.0, zero_threshold = 0.0;
    int  zero_points = 0;
    real zero_log [MaxGate];
    // push-pull driver: trips against the error and their shift with the pass current, each node's rate and
    // knee, the pull currents by row of source-gate voltage, and the permit on the limit's grid
    real pushpull_trip_down = 0.0, pushpull_trip_down_load = 0.0, pushpull_trip_up = 0.0, pushpull_trip_up_load = 0.0;
    real pushpull_down_rate = 0.0, pushpull_down_knee = -1.0, pushpull_up_rate = 0.0, pushpull_up_knee = -1.0;
    real pushpull_gate_step = 0.0;
    int  pushpull_points = 0, pushpull_rows = 0, permit_rows = 0;
    real pushpull_down [MaxGate];
    real pushpull_up [MaxGate];
    real pushpull_permit [MaxLimit][MaxOutput];
    // divider, bias, output
    real divider_ratio [16];
    real divider_res = 0.0, bias_tau = 0.0, cout = 0.0, esr = -1.0;
    // pass device: drain current on a grid of source-gate voltage and output
    real pass_gate_step = 0.0, pass_output_step = 0.0;
    int  pass_points = 0, pass_outputs = 0;
    real pass_current [MaxGate][MaxOutput];
    // current limit: gate current that it adds, on a grid of pass current and output
    real limit_current_step = 0.0, limit_output_step = 0.0;
    int  limit_points = 0, limit_outputs = 0;
    real limit_lift [MaxLimit][MaxOutput];

    // states; vzero is the far plate less the node, and the driver's nodes run from their rail (0) to their
    // clamp (1)
    real vcap, node, gate, bias, itrans, vzero, pulldown_node, pullup_node;

    // parameter file
    string path;
    integer fd, count, row, column, loaded, zero_rows;
    reg [8*32-1:0] name;
    reg [8*256-1:0] comment;
    real value;

    initial begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "paurex_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "paurex_model: cannot open %0s", path);
        loaded = 0;
        zero_rows = 0;
        pushpull_rows = 0;
        permit_rows = 0;
        for (row = 0; row < 16; row = row + 1)
            divider_ratio[row] = 0.0;
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name == "#") begin
                count = $fgets(comment, fd);
            end else if (name == "pass_current" || name == "limit_lift" || name == "zero_current"
                         || name == "pushpull_down" || name == "pushpull_up" || name == "pushpull_permit"
                         || name == "divider_ratio") begin
                count = $fscanf(fd, "%d %d %f", row, column, value);
                if (count != 3)
                    $fatal(1, "paurex_model: garbled table entry %0s", name);
                case (name)
                    "pass_current":  pass_current[row][column] = value;
                    "limit_lift":    limit_lift[row][column] = value;
                    "zero_current": begin
                        if (!(value > 0.0))
                            $fatal(1, "paurex_model: zero_current %0d is not positive", row);
                        zero_log[row] = $ln(value);
                        zero_rows = zero_rows + 1;
                    end
                    "pushpull_down": begin
                        pushpull_down[row] = value;
                        pushpull_rows = pushpull_rows + 1;
                    end
                    "pushpull_up": begin
                        pushpull_up[row] = value;
                        pushpull_rows = pushpull_rows + 1;
                    end
                    "pushpull_permit": begin
                        pushpull_permit[row][column] = value;
                        permit_rows = permit_rows + 1;
                    end
                    default:         divider_ratio[row] = value;
                endcase
            end else begin
                count = $fscanf(fd, "%f", value);
                if (count != 1)
                    $fatal(1, "paurex_model: garbled value of %0s", name);
                case (name)
                    "gm":                 gm = value;
                    "ro":                 ro = value;
                    "cnode":              cnode = value;
                    "mirror_tau":         mirror_tau = value;
                    "offset":             offset = value;
                    "node_zero":          node_zero = value;
                    "isink":              isink = value;
                    "isource":            isource = value;
                    "driver_up":             driver_up = value;
                    "driver_ceiling":           driver_ceiling = value;
                    "driver_gm":          driver_gm = value;
                    "driver_shift":       driver_shift = value;
                    "cgate":              cgate = value;
                    "arc_ratio":          arc_ratio = value;
                    "load_term":          load_term = value;
                    "ctl_offset":         ctl_offset = value;
                    "divider_res":        divider_res = value;
                    "bias_tau":           bias_tau = value;
                    "cout":               cout = value;
                    "esr":                esr = value;
                    "pass_gate_step":     pass_gate_step = value;
                    "pass_output_step":   pass_output_step = value;
                    "pass_points":        pass_points = int'(value);
                    "pass_outputs":       pass_outputs = int'(value);
                    "limit_current_step": limit_current_step = value;
                    "limit_output_step":  limit_output_step = value;
                    "limit_points":       limit_points = int'(value);
                    "limit_outputs":      limit_outputs = int'(value);
                    "zero_capacitance":   zero_capacitance = value;
                    "zero_plate":         zero_plate = value;
                    "zero_slope":         zero_slope = value;
                    "zero_gate_step":     zero_gate_step = value;
                    "zero_points":        zero_points = int'(value);
                    "zero_threshold":     zero_threshold = value;
                    "pushpull_trip_down":      pushpull_trip_down = value;
                    "pushpull_trip_down_load": pushpull_trip_down_load = value;
                    "pushpull_trip_up":        pushpull_trip_up = value;
                    "pushpull_trip_up_load":   pushpull_trip_up_load = value;
                    "pushpull_down_rate":      pushpull_down_rate = value;
                    "pushpull_down_knee":      pushpull_down_knee = value;
                    "pushpull_up_rate":        pushpull_up_rate = value;
                    "pushpull_up_knee":        pushpull_up_knee = value;
                    "pushpull_gate_step":      pushpull_gate_step = value;
                    "pushpull_points":         pushpull_points = int'(value);
                    default:              $fatal(1, "paurex_model: unknown parameter %0s", name);
                endcase
                loaded = loaded + 1;
            end
        end
        $fclose(fd);
        if (loaded != Parameters || pass_points < 2 || pass_points > MaxGate || pass_outputs < 2
                || pass_outputs > MaxOutput || limit_points < 2 || limit_points > MaxLimit || limit_outputs < 2
                || limit_outputs > MaxOutput || zero_points < 2 || zero_points > MaxGate || zero_rows != zero_points
                || pushpull_points < 2 || pushpull_points > MaxGate || pushpull_rows != 2 * pushpull_points
                || permit_rows != limit_points * limit_outputs)
            $fatal(1, "paurex_model: %0s holds %0d values against %0d, or a grid out of range", path, loaded,
                   Parameters);
        if (gm <= 0.0 || ro <= 0.0 || cnode <= 0.0 || mirror_tau <= 0.0 || isink <= 0.0 || isource <= 0.0
                || driver_up <= 0.0 || driver_ceiling <= driver_up || driver_gm <= 0.0 || cgate <= 0.0
                || divider_res <= 0.0 || bias_tau <= 0.0 || cout <= 0.0 || esr < 0.0 || arc_ratio >= 1.0
                || pass_gate_step <= 0.0 || pass_output_step <= 0.0 || limit_current_step <= 0.0
                || limit_output_step <= 0.0 || pass_current[pass_points - 1][pass_outputs - 1] <= 0.0
                || zero_capacitance <= 0.0 || zero_plate < 0.0 || zero_slope <= 0.0 || zero_gate_step <= 0.0
                || zero_threshold <= 0.0 || !(pushpull_trip_up < 0.0 && pushpull_trip_down > 0.0)
                || pushpull_down_rate <= 0.0 || pushpull_up_rate <= 0.0 || pushpull_gate_step <= 0.0
                || !(pushpull_down_knee >= 0.0 && pushpull_down_knee < 1.0)
                || !(pushpull_up_knee >= 0.0 && pushpull_up_knee < 1.0))
            $fatal(1, "paurex_model: %0s holds a value of the wrong sign", path);
        for (row = 0; row < 16; row = row + 1)
            if (!(divider_ratio[row] > 0.0 && divider_ratio[row] < 1.0))
                $fatal(1, "paurex_model: divider ratio %0d is missing", row);
    end

    function automatic real blend(input real low_low, input real high_low, input real low_high,
                                  input real high_high, input real fx, input real fy);
        return (1.0 - fy) * ((1.0 - fx) * low_low + fx * high_low) + fy * ((1.0 - fx) * low_high + fx * high_high);
    endfunction

    // pass current, held at the grid's edges
    function automatic real lookup_pass(input real source_gate, input real output_voltage);
        real x, y;
        int  i, j;
        x = clip(source_gate / pass_gate_step, 0.0, pass_points - 1.001);
        y = clip(output_voltage / pass_output_step, 0.0, pass_outputs - 1.001);
        i = int'($floor(x));
        j = int'($floor(y));
        return blend(pass_current[i][j], pass_current[i + 1][j], pass_current[i][j + 1], pass_current[i + 1][j + 1],
                     x - i, y - j);
    endfunction

    // limit's lift; above the grid it grows along its last slope
    function automatic real lookup_limit(input real current, input real output_voltage);
        real x, y;
        int  i, j;
        x = current / limit_current_step;
        if (x < 0.0) x = 0.0;
        y = clip(output_voltage / limit_output_step, 0.0, limit_outputs - 1.001);
        i = int'($floor(x));
        if (i > limit_points - 2) i = limit_points - 2;
        j = int'($floor(y));
        return blend(limit_lift[i][j], limit_lift[i + 1][j], limit_lift[i][j + 1], limit_lift[i + 1][j + 1],
                     x - i, y - j);
    endfunction

    // xmz's saturation current, exponential between the grid's points and held at its edges
    function automatic real lookup_zero(input real source_gate);
        real x;
        int  i;
        x = clip(source_gate / zero_gate_step, 0.0, zero_points - 1.001);
        i = int'($floor(x));
        return $exp(zero_log[i] + (x - i) * (zero_log[i + 1] - zero_log[i]));
    endfunction

    // pull current of the driver with its node at the clamp, pull-up or pull-down, held at the grid's edges
    function automatic real lookup_pushpull(input bit upper, input real source_gate);
        real x;
        int  i;
        x = clip(source_gate / pushpull_gate_step, 0.0, pushpull_points - 1.001);
        i = int'($floor(x));
        if (upper)
            return pushpull_up[i] + (x - i) * (pushpull_up[i + 1] - pushpull_up[i]);
        return pushpull_down[i] + (x - i) * (pushpull_down[i + 1] - pushpull_down[i]);
    endfunction

    // share of the pull-down that permit lets through, held at the grid's edges
    function automatic real lookup_permit(input real current, input real output_voltage);
        real x, y;
        int  i, j;
        x = clip(current / limit_current_step, 0.0, limit_points - 1.001);
        y = clip(output_voltage / limit_output_step, 0.0, limit_outputs - 1.001);
        i = int'($floor(x));
        j = int'($floor(y));
        return blend(pushpull_permit[i][j], pushpull_permit[i + 1][j], pushpull_permit[i][j + 1],
                     pushpull_permit[i + 1][j + 1], x - i, y - j);
    endfunction

    // drive of a node: its output device turns on past the knee and its current rises as the square of the
    // travel beyond it
    function automatic real drive(input real travel, input real knee);
        real beyond;
        beyond = clip((travel - knee) / (1.0 - knee), 0.0, 1.0);
        return beyond * beyond;
    endfunction

    function automatic real clip(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // one step
    real output_voltage, feedback, reference, error, current, lift, driver, supply, zero_current, node_current, zero_rate, next_node;
    real pulldown_current, pullup_current;

    initial begin
        vcap = 0.0;
        node = 0.0;
        gate = 0.0;
        bias = 0.0;
        itrans = 0.0;
        vzero = 0.0;
        pulldown_node = 0.0;
        pullup_node = 0.0;
        vout = 0.0;
        ipass = 0.0;
    end

    always #(StepNs) begin
        supply = vdd > 0.0 ? vdd : 0.0;

        // bias: first order to its full current while enabled
        bias = bias + Step / bias_tau * ((en_bias ? 1.0 : 0.0) - bias);

        // powered down: node and gate parked at vdd
        if (!en_amp) begin
            node = supply;
            gate = supply;
            itrans = 0.0;
        end

        // push-pull driver off: its nodes held at their rails
        if (!(en_amp && en_ctl)) begin
            pulldown_node = 0.0;
            pullup_node = 0.0;
        end

        // pass device and limit at the present gate and output
        ipass = lookup_pass(supply - gate, vout);
        lift = bias * lookup_limit(ipass, vout);

        // output capacitor with its ESR, the divider and the load
        output_voltage = (vcap + esr * (ipass - iload)) / (1.0 + esr / divider_res);
        if (output_voltage < 0.0)
            output_voltage = 0.0;
        vcap = vcap + Step / cout * (ipass - iload - output_voltage / divider_res);
        vout = output_voltage;
        feedback = divider_ratio[trim] * output_voltage;

        // adaptive reference: vrefp - vref = arc_ratio (vrefp - fb) + load_term ipass + ctl_offset
        if (en_ctl && en_amp)
            reference = (vref - arc_ratio * feedback + load_term * ipass + ctl_offset) / (1.0 - arc_ratio);
        else
            reference = vref;

        // load-tracking zero: xmz's forward less its reverse current, so it is in triode near vdd and its
        // source and drain swap when the far plate rises above vdd; the switch opens it
        if (ipass < zero_threshold)
            zero_current = lookup_zero(supply - gate)
                           - lookup_zero(supply - gate - zero_slope * (supply - node - vzero));
        else
            zero_current = 0.0;

        if (en_amp) begin
            // transconductor: gm with its mirror lag, clipped at its slew limits, into the node
            error = reference - feedback - offset;
            current = clip(gm * error, -bias * isource, bias * isink);
            itrans = itrans + Step / mirror_tau * (current - itrans);

            // node and far plate: xcz joins them, and the far plate's own capacitance to ground takes a share
            // of xmz's current, the node's share of the rest
            node_current = -itrans - (node - (supply - node_zero)) / ro;
            zero_rate = (zero_current - zero_plate * node_current / cnode)
                        / (zero_capacitance + zero_plate + zero_plate * zero_capacitance / cnode);
            next_node = node + Step / cnode * (node_current + zero_capacitance * zero_rate);
            if (next_node < 0.0 || next_node > supply) begin
                // node on a rail: it takes no share, and xmz's current charges the far plate's two capacitors
                node = clip(next_node, 0.0, supply);
                vzero = vzero + Step / (zero_capacitance + zero_plate) * zero_current;
            end else begin
                node = next_node;
                vzero = vzero + Step * zero_rate;
            end

            // source-follower driver: pull-up current source, pull-down device with its ceiling
            driver = clip(bias * driver_up + driver_gm * (gate - node - driver_shift), 0.0, bias * driver_ceiling);

            // push-pull driver: each node integrates the error past its trip, which moves with the pass
            // current, and the pull-down is cut by permit once the limit's sense shows its current
            if (en_ctl) begin
                pulldown_node = clip(pulldown_node + Step * pushpull_down_rate
                                     * (error - pushpull_trip_down - pushpull_trip_down_load * ipass), 0.0, 1.0);
                pullup_node = clip(pullup_node + Step * pushpull_up_rate
                                   * (pushpull_trip_up + pushpull_trip_up_load * ipass - error), 0.0, 1.0);
            end
            pulldown_current = drive(pulldown_node, pushpull_down_knee) * lookup_pushpull(1'b0, supply - gate)
                       * lookup_permit(ipass, vout);
            pullup_current = drive(pullup_node, pushpull_up_knee) * lookup_pushpull(1'b1, supply - gate);

            gate = clip(gate + Step / cgate * (bias * driver_up - driver + lift - pulldown_current + pullup_current), 0.0, supply);
        end else
            vzero = vzero + Step / (zero_capacitance + zero_plate) * zero_current;
    end

endmodule
