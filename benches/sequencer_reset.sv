`timescale 1ns / 1ps

module sequencer_reset;

    localparam real Period     = 1000.0;
    localparam real ResetAt    = 1200.0;
    localparam int  ResetEdges = 5;
    localparam int  RunEdges   = 150;
    localparam int  RiseEdge   = 20;

    localparam int Cases   = 3;
    localparam int Outputs = 4;

    // one sequencer for each level of en: low, high, and low until some clocks after the release
    logic clk, rst_n;
    logic [Cases-1:0] en, en_bias, en_amp, en_ctl, ready;

    for (genvar i = 0; i < Cases; i++) begin : cases
        sequencer dut (
            .clk    (clk),
            .rst_n  (rst_n),
            .en     (en[i]),
            .en_bias(en_bias[i]),
            .en_amp (en_amp[i]),
            .en_ctl (en_ctl[i]),
            .ready  (ready[i])
        );
    end

    initial clk = 1'b0;
    always #(Period / 2.0) clk = ~clk;

    string   case_names [Cases];
    string   output_names [Outputs];
    bit      unknown [Cases][Outputs];
    realtime first_seen [Cases][Outputs];
    int      total;

    task automatic sample();
        logic [Outputs-1:0] outputs;
        for (int i = 0; i < Cases; i++) begin
            outputs = {ready[i], en_ctl[i], en_amp[i], en_bias[i]};
            for (int k = 0; k < Outputs; k++)
                if ($isunknown(outputs[k]) && !unknown[i][k]) begin
                    unknown[i][k] = 1'b1;
                    first_seen[i][k] = $realtime;
                end
        end
    endtask

    initial begin
        case_names = '{"en low", "en high", "en rising after the release"};
        output_names = '{"en_bias", "en_amp", "en_ctl", "ready"};
        foreach (unknown[i, k])
            unknown[i][k] = 1'b0;

        // rst_n and en leave their unknown start after time 0, with the clock already running
        rst_n = 1'bx;
        en = 'x;
        #(ResetAt);
        rst_n = 1'b0;
        en = 3'b010;
        #1;
        sample();

        // held in reset
        repeat (ResetEdges) begin
            @(negedge clk);
            sample();
        end

        // released, through a whole sequence
        rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= RunEdges; edge_count++) begin
            @(negedge clk);
            if (edge_count == RiseEdge)
                en[2] = 1'b1;
            sample();
        end

        total = 0;
        foreach (unknown[i, k])
            if (unknown[i][k]) begin
                total = total + 1;
                $display("unknown %s with %s, first at %.3f us", output_names[k], case_names[i],
                         first_seen[i][k] / 1000.0);
            end
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
