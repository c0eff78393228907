`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period     = 1000.0;
    localparam real HalfPeriod = Period / 2.0;

    // en is sampled on the first rising edge after it rises and passes two synchroniser flops,
    // and the enables are registered, so en_bias rises on the third edge
    localparam int BiasEdge    = 3;
    localparam int AmpCycles   = 8;
    localparam int CtlCycles   = 104;
    localparam int ReadyCycles = 128;

    localparam real Load            = 1e-3;
    localparam real LoadKnee        = 0.05;
    localparam real ReadyTolerance  = 0.01;
    localparam real PowerDownRise   = 12e-3;
    localparam real ResetOutput     = 50e-3;
    localparam real RampTime        = 50e3;
    localparam int  RampSteps       = 1000;
    localparam real SettleTime      = 1e6;
    localparam real SettleTolerance = 2e-4;

    localparam int Bias = 0, Amp = 1, Ctl = 2, Ready = 3;
    localparam int Outputs = 4;

    // design
    logic clk, rst_n, en;
    logic en_bias, en_amp, en_ctl, ready;
    logic [3:0] trim;
    real vdd, vref, iload, vout, ipass;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .en_bias(en_bias),
        .en_amp (en_amp),
        .en_ctl (en_ctl),
        .ready  (ready)
    );

    paurex_model regulator (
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

    // clock, rising edges at 500 ns and every 1000 ns after
    initial clk = 1'b0;
    always #(HalfPeriod) clk = ~clk;

    // load: a sink that needs some output voltage to run, as in the wake bench
    always_comb iload = Load * $tanh(vout / LoadKnee);

    // failures
    int failures;

    function automatic string microseconds(input realtime moment);
        return $sformatf("%.3f us", moment / 1000.0);
    endfunction

    task automatic fail_at(input realtime moment, input string text);
        failures = failures + 1;
        $display("failure at %s: %s", microseconds(moment), text);
    endtask

    task automatic fail(input string text);
        fail_at($realtime, text);
    endtask

    // the rising edge of clk that is the count-th strictly after moment
    function automatic realtime edge_after(input realtime moment, input int count);
        return HalfPeriod + Period * ($floor((moment - HalfPeriod) / Period) + count);
    endfunction

    // en must change clear of the rising edges, or the count of edges is a race
    task automatic set_en(input logic level);
        realtime phase;
        phase = $realtime - HalfPeriod - Period * $floor(($realtime - HalfPeriod) / Period);
        if (phase < 10.0 || phase > Period - 10.0)
            $fatal(1, "sequencer_tb: en changes %.3f ns from a rising edge", phase < 10.0 ? phase : Period - phase);
        en = level;
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // transitions of the outputs, seen and wanted
    string      names [Outputs];
    int         offsets [Outputs];
    logic [3:0] outputs, previous;
    realtime    seen_time [Outputs][$];
    logic       seen_level [Outputs][$];
    realtime    wanted_time [Outputs][$];
    logic       wanted_level [Outputs][$];

    assign outputs = {ready, en_ctl, en_amp, en_bias};

    always @(outputs) begin
        for (int i = 0; i < Outputs; i++)
            if (outputs[i] != previous[i]) begin
                seen_time[i].push_back($realtime);
                seen_level[i].push_back(outputs[i]);
            end
        previous = outputs;
    end

    function automatic void want(input int index, input logic level, input realtime moment);
        wanted_time[index].push_back(moment);
        wanted_level[index].push_back(level);
    endfunction

    function automatic string edges(input realtime moments [$], input logic levels [$]);
        string text;
        if (moments.size() == 0)
            return "none";
        text = "";
        foreach (moments[i])
            text = {text, i > 0 ? ", " : "", levels[i] ? "rise " : "fall ", microseconds(moments[i])};
        return text;
    endfunction

    // every transition since the last check against the wanted ones, exactly
    // every transition since the last check against the wanted ones, exactly; a failure is
    // dated at the first transition, seen or wanted, where the two lists part
    task automatic check_edges(input string label);
        int      k, seen, wanted;
        realtime moment;
        for (int i = 0; i < Outputs; i++) begin
            seen = seen_time[i].size();
            wanted = wanted_time[i].size();
            k = 0;
            while (k < seen && k < wanted && seen_level[i][k] == wanted_level[i][k]
                   && seen_time[i][k] - wanted_time[i][k] < 0.001 && wanted_time[i][k] - seen_time[i][k] < 0.001)
                k = k + 1;
            if (k < seen || k < wanted) begin
                if (k < seen && k < wanted)
                    moment = seen_time[i][k] < wanted_time[i][k] ? seen_time[i][k] : wanted_time[i][k];
                else
                    moment = k < seen ? seen_time[i][k] : wanted_time[i][k];
                fail_at(moment, $sformatf("%s: %s, expected %s (%s)", names[i], edges(seen_time[i], seen_level[i]),
                                          edges(wanted_time[i], wanted_level[i]), label));
            end
            seen_time[i].delete();
            seen_level[i].delete();
            wanted_time[i].delete();
            wanted_level[i].delete();
        end
    endtask

    function automatic void forget();
        for (int i = 0; i < Outputs; i++) begin
            seen_time[i].delete();
            seen_level[i].delete();
        end
    endfunction

    // a sequence after en (or rst_n) rises at start, the outputs whose turn comes before stop
    function automatic logic [3:0] want_sequence(input realtime start, input realtime stop);
        realtime first;
        logic [3:0] raised;
        first = edge_after(start, BiasEdge);
        for (int i = 0; i < Outputs; i++) begin
            raised[i] = first + offsets[i] * Period < stop;
            if (raised[i])
                want(i, 1'b1, first + offsets[i] * Period);
        end
        return raised;
    endfunction

    // power-down after en falls at stop: ready at once, en_ctl and en_amp on the next edge, and
    // en_bias one edge after en_amp
    function automatic void want_power_down(input realtime stop, input logic [3:0] up);
        if (up[Ready])
            want(Ready, 1'b0, stop);
        if (up[Ctl])
            want(Ctl, 1'b0, edge_after(stop, 1));
        if (up[Amp])
            want(Amp, 1'b0, edge_after(stop, 1));
        if (up[Bias])
            want(Bias, 1'b0, edge_after(stop, up[Amp] ? 2 : 1));
    endfunction

    function automatic realtime sequence_end(input realtime start);
        return edge_after(start, BiasEdge) + (ReadyCycles + 2) * Period;
    endfunction

    // ready against the model's output
    real     ready_vout [$];
    realtime ready_time [$];

    always @(posedge ready) begin
        ready_vout.push_back(vout);
        ready_time.push_back($realtime);
        $display("ready at %s: vout %.5f V", microseconds($realtime), vout);
    end

    // output while the regulator powers down, from each fall of en to the next rise of en_amp
    real     fall_vout, peak_vout, largest_rise;
    realtime fall_moment;
    bit      watching;

    always @(negedge en) begin
        check_power_down();
        fall_moment = $realtime;
        fall_vout = vout;
        peak_vout = vout;
        watching = 1'b1;
    end

    always #1 if (watching && vout > peak_vout) peak_vout = vout;

    task automatic check_power_down();
        if (watching) begin
            if (peak_vout - fall_vout > largest_rise)
                largest_rise = peak_vout - fall_vout;
            if (peak_vout - fall_vout >= PowerDownRise)
                fail_at(fall_moment, $sformatf("vout rose by %.2f mV after en fell", 1e3 * (peak_vout - fall_vout)));
            watching = 1'b0;
        end
    endtask

    always @(posedge en_amp) check_power_down();

    // output while rst_n is low
    real reset_peak;

    always #1 if (!rst_n && vout > reset_peak) reset_peak = vout;

    // en low for width, from delay after a rising edge of clk, while ready; then the new sequence
    task automatic low_pulse(input realtime delay, input realtime width, input string label);
        realtime stop, start;
        @(posedge clk);
        #(delay);
        if (outputs != 4'b1111)
            fail($sformatf("outputs %b before en fell, expected all high (%s)", outputs, label));
        stop = $realtime;
        set_en(1'b0);
        #(width);
        start = $realtime;
        set_en(1'b1);
        want_power_down(stop, 4'b1111);
        void'(want_sequence(start, sequence_end(start)));
        wait_until(sequence_end(start));
        check_edges(label);
    endtask

    // en rises half a clock after an edge and falls cycles clocks later for width, then the new sequence
    task automatic restart(input int cycles, input realtime width, input string label);
        realtime first, stop, start;
        logic [3:0] raised;
        @(posedge clk);
        #(HalfPeriod);
        first = $realtime;
        set_en(1'b1);
        #(cycles * Period);
        stop = $realtime;
        set_en(1'b0);
        #(width);
        start = $realtime;
        set_en(1'b1);
        raised = want_sequence(first, stop);
        want_power_down(stop, raised);
        void'(want_sequence(start, sequence_end(start)));
        wait_until(sequence_end(start));
        check_edges(label);
    endtask

    // en low from delay after an edge, and the outputs off
    task automatic power_down(input realtime delay, input realtime time_off, input string label);
        realtime stop;
        @(posedge clk);
        #(delay);
        stop = $realtime;
        set_en(1'b0);
        want_power_down(stop, 4'b1111);
        #(time_off);
        check_edges(label);
        check_power_down();
    endtask

    real     supply, final_vout, earlier_vout;
    realtime released;

    initial begin
        failures = 0;
        names = '{"en_bias", "en_amp", "en_ctl", "ready"};
        offsets = '{0, AmpCycles, CtlCycles, ReadyCycles};
        watching = 1'b0;
        largest_rise = 0.0;
        reset_peak = 0.0;
        vdd = 0.0;
        vref = 0.6;
        trim = 4'd8;
        en = 1'b1;
        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "sequencer_tb: +vdd is needed");

        // power-on reset: rst_n falls after time 0, so the asynchronous reset sees an edge
        rst_n = 1'b1;
        #100;
        rst_n = 1'b0;
        #1;
        previous = outputs;
        forget();
        if (outputs != 4'b0)
            fail($sformatf("outputs %b after rst_n fell", outputs));

        // supply ramp with en high and rst_n low
        for (int step = 1; step <= RampSteps; step++) begin
            #(RampTime / RampSteps);
            vdd = supply * step / RampSteps;
        end
        #(20 * Period);
        wait_until(edge_after($realtime, 1) + HalfPeriod);
        check_edges("rst_n low through the supply ramp");
        if (reset_peak > ResetOutput)
            fail($sformatf("vout reached %.1f mV while rst_n was low", 1e3 * reset_peak));
        $display("vout peak while rst_n was low: %.3f mV", 1e3 * reset_peak);

        // release and the first wake
        released = $realtime;
        rst_n = 1'b1;
        void'(want_sequence(released, sequence_end(released)));
        wait_until(sequence_end(released));
        check_edges("wake after reset");

        // final value after a long enable
        #(SettleTime - 0.1 * SettleTime);
        earlier_vout = vout;
        #(0.1 * SettleTime);
        final_vout = vout;
        $display("vout after %s enabled: %.5f V", microseconds(SettleTime), final_vout);
        if (final_vout - earlier_vout > SettleTolerance * final_vout
                || earlier_vout - final_vout > SettleTolerance * final_vout)
            fail($sformatf("vout still moves by %.3f mV in the last %s", 1e3 * (final_vout - earlier_vout),
                           microseconds(0.1 * SettleTime)));

        // power-down from ready, a long time off, and a new wake
        low_pulse(200.0, 1.5e6, "power-down for 1.5 ms and a new wake");

        // short pulses while ready, one between clock edges and one across an edge
        low_pulse(100.0, 300.0, "pulse of 300 ns between edges");
        low_pulse(800.0, 400.0, "pulse of 400 ns across an edge");

        // longer than one clock
        low_pulse(200.0, 2500.0, "pulse of 2.5 us");
        low_pulse(300.0, 20e3, "pulse of 20 us");

        // en falling in the middle of the sequence
        power_down(200.0, 20 * Period, "power-down");
        restart(4, 1300.0, "en low 4 clocks into the sequence");
        power_down(200.0, 20 * Period, "power-down");
        restart(60, 300.0, "en low 60 clocks into the sequence");
        power_down(200.0, 20 * Period, "power-down");
        restart(120, 2300.0, "en low 120 clocks into the sequence");
        #(20 * Period);
        check_edges("ready held");

        // ready against the final output
        if (ready_vout.size() == 0)
            fail("ready never rose");
        foreach (ready_vout[i])
            if (ready_vout[i] - final_vout > ReadyTolerance * final_vout
                    || final_vout - ready_vout[i] > ReadyTolerance * final_vout)
                fail_at(ready_time[i], $sformatf("vout %.5f V at ready, more than 1%% from its final %.5f V",
                                                 ready_vout[i], final_vout));

        $display("vout rise after en fell: at most %.3f mV", 1e3 * largest_rise);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
