// Test-mode sequencer of the output stage. With TEST low, EN enables the ring and EN low forces
// state 2 (PD1, output low), with no clock needed. With TEST high the ring is stopped and three
// flops force the drivers, stepping one state on each rising TCK, while the sense gates of the
// conducting branch and of the drain are selected.

module sultrio_seq (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       test,
    input  logic       en,
    output logic       ring_en,
    output logic       force_en,
    output logic [2:0] \force ,
    output logic [6:0] sel
);

    logic       a, b, c;
    logic       hold_n;
    logic       stuck;
    logic [2:0] next;

    // state register, held at state 1 outside test mode
    assign hold_n = test & rst_n;

    always_ff @(posedge tck or negedge hold_n)
        if (!hold_n)
            {a, b, c} <= 3'b101;
        else
            {a, b, c} <= next;

    // twisted ring, 000 and 111 back to state 1
    assign stuck = (a == b) && (b == c);
    assign next  = stuck ? 3'b101 : {~b, ~c, ~a};

    // transmit controls
    assign ring_en  = en & ~test;
    assign force_en = ~ring_en;

    // A and B sit at 1 and 0 while TEST is low, so only C needs gating for state 2
    assign \force = {a, b, c & test};

    // sense gates follow the conducting branch
    assign sel[0] = test & a & c;
    assign sel[1] = test & ~b & ~c;
    assign sel[2] = test & a & b;
    assign sel[3] = test & ~a & ~c;
    assign sel[4] = test & b & c;
    assign sel[5] = test & ~a & ~b;
    assign sel[6] = test;

endmodule
