# Limits of the sequencer co-simulation

Two instances of the Icarus co-simulation in one ngspice deck crash ngspice with a segmentation fault, so every bench holds one sequencer.

Icarus leaves the outputs unknown until the first clock edge when rst_n is low from time 0, because an asynchronous reset responds only to an edge. ngspice does not show this, since the bridge starts its outputs at zero. The reset test must drive rst_n from unknown to low after time 0.

The compiled design must have one top module. `iverilog -s sequencer_cosim` selects the wrapper with one input vector and one output vector. Without it the bridge takes the first top module that it finds.
