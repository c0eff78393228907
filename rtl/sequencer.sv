`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_bias,
    output logic en_amp,
    output logic en_ctl,
    output logic ready
);

    localparam int unsigned AmpCycles   = 8;
    localparam int unsigned CtlCycles   = 104;
    localparam int unsigned ReadyCycles = 128;

    // en low clears the synchroniser and ready at once, so any low pulse on
    // en, however short, restarts the whole sequence
    logic clear_n;
    assign clear_n = rst_n & en;

    // synchroniser
    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // cycle counter, held at ReadyCycles
    logic [7:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!en_sync)
            count <= '0;
        else if (count != 8'(ReadyCycles))
            count <= count + 8'd1;
    end

    // enables
    // en_bias is held by en_amp, so it falls one clock after en_amp and en_ctl
    // and the amplifier never loses its bias while it still drives the pass gate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias <= 1'b0;
            en_amp  <= 1'b0;
            en_ctl  <= 1'b0;
        end else begin
            en_bias <= en_sync | en_amp;
            en_amp  <= en_sync && count >= 8'(AmpCycles);
            en_ctl  <= en_sync && count >= 8'(CtlCycles);
        end
    end

    // ready
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            ready <= 1'b0;
        else
            ready <= en_sync && count >= 8'(ReadyCycles);
    end

endmodule

// d_cosim wrapper
// one input and one output vector are used because the co-simulation bridges
// may reorder scalar ports. the first node of each d_cosim vector is the msb.
/* verilator lint_off DECLFILENAME */
module sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [3:0] outputs
);

    sequencer core (
        .en     (inputs[2]),
        .rst_n  (inputs[1]),
        .clk    (inputs[0]),
        .en_bias(outputs[3]),
        .en_amp (outputs[2]),
        .en_ctl (outputs[1]),
        .ready  (outputs[0])
    );

endmodule
/* verilator lint_on DECLFILENAME */
