`timescale 1ns / 1ps

module model_step;

    real vdd, vref, iload, vout, ipass;
    logic en_bias, en_amp, en_ctl;
    logic [3:0] trim;

    paurex_model dut (
        .vdd    (vdd),
        .vref   (vref),
        .iload  (iload),
        .en_bias(en_bias),
        .en_amp (en_amp),
        .en_ctl (en_ctl),
        .trim   (trim),
        .vout   (vout),
        .ipass  (ipass)
    );

    localparam int MaxPoints = 64;

    // load as a piecewise-linear list of seconds and amperes, from +load=FILE
    real load_time [MaxPoints];
    real load_current [MaxPoints];
    int  points;

    // the model wakes and settles before the list starts
    real settle;
    real stop;
    string path, trace;
    integer fd, out;
    int code;

    initial begin
        if (!$value$plusargs("load=%s", path) || !$value$plusargs("trace=%s", trace)
                || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("settle=%f", settle)
                || !$value$plusargs("trim=%d", code))
            $fatal(1, "model_step: +load, +trace, +vdd, +settle and +trim are needed");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_step: cannot open %0s", path);
        points = 0;
        while (points < MaxPoints && $fscanf(fd, "%f %f", load_time[points], load_current[points]) == 2)
            points = points + 1;
        $fclose(fd);
        if (points < 2)
            $fatal(1, "model_step: %0s holds fewer than two points", path);
        stop = settle + load_time[points - 1];

        vref = 0.6;
        trim = code[3:0];
        iload = load_current[0];
        en_bias = 1'b0;
        en_amp = 1'b0;
        en_ctl = 1'b0;

        // wake in the sequencer's order
        #100 en_bias = 1'b1;
        #1000 en_amp = 1'b1;
        #1000 en_ctl = 1'b1;
    end

    function automatic real load_at(input real moment);
        int k;
        if (moment <= load_time[0])
            return load_current[0];
        for (k = 1; k < points; k = k + 1)
            if (moment <= load_time[k])
                return load_current[k - 1] + (load_current[k] - load_current[k - 1])
                       * (moment - load_time[k - 1]) / (load_time[k] - load_time[k - 1]);
        return load_current[points - 1];
    endfunction

    // load and the trace of the output, every 10 ns once the list starts
    real moment;
    int  tick;

    initial begin
        #1;
        out = $fopen(trace, "w");
        if (out == 0)
            $fatal(1, "model_step: cannot write %0s", trace);
        $fwrite(out, "time v(vout) i(vload)\n");
        tick = 0;
        forever begin
            #1;
            moment = $realtime * 1e-9 - settle;
            iload = load_at(moment);
            tick = tick + 1;
            if (moment >= 0.0 && tick % 10 == 0)
                $fwrite(out, "%.9e %.9e %.9e\n", moment, vout, iload);
            if (moment >= stop - settle) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
