// ==============================================================================
// mobilekey_macro_clock.sv -- bench clock around the macro's command host
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_macro_clock (
    input  logic [15:0] Q,
    output logic        SLEEP_N,
    output logic        ISO_N,
    output logic [7:0]  LINE,
    output logic [7:0]  SEL,
    output logic        PRE,
    output logic        DIS_N,
    output logic        SAE,
    output logic        RAIL,
    output logic        STEP
);

    // The clock reaches only the sequencer, so it is made here rather than in
    // the deck, where its edges would cost time points and feed no analog block
    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_EDGE_NS = 10.1;

    logic clock = 1'b0;

    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clock = 1'b1;
            #(PERIOD_NS / 2);
            clock = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    mobilekey_macro_host host (
        .CLK(clock), .Q(Q), .SLEEP_N(SLEEP_N), .ISO_N(ISO_N), .LINE(LINE), .SEL(SEL),
        .PRE(PRE), .DIS_N(DIS_N), .SAE(SAE), .RAIL(RAIL), .STEP(STEP)
    );

endmodule
