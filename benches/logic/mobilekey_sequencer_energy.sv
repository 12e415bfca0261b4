// ==============================================================================
// mobilekey_sequencer_energy.sv -- macro host on the routed sequencer
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_sequencer_energy;

    // Slowest sense amplifier delay from SAE, as in the timing constraints
    localparam real SENSE_DELAY = 1.6;

    // Half the bits set, returned by every strobe as a stable row would
    localparam logic [15:0] WORD = 16'hA5C3;

    logic        clk = 1'b0;
    logic [15:0] q = 16'd0;
    logic        sleep_n, iso_n, pre, dis_n, sae, rail;
    logic [7:0]  line, sel;

    mobilekey_macro_host host (
        .CLK(clk), .Q(q), .SLEEP_N(sleep_n), .ISO_N(iso_n), .LINE(line), .SEL(sel),
        .PRE(pre), .DIS_N(dis_n), .SAE(sae), .RAIL(rail)
    );

    // Clock of the macro bench, given by the run
    real period_ns, first_edge_ns;

    initial begin
        if (!$value$plusargs("period=%f", period_ns) || !$value$plusargs("first_edge=%f", first_edge_ns))
            $fatal(1, "no +period= or +first_edge= given");
        #(first_edge_ns);
        forever begin
            clk = 1'b1;
            #(period_ns / 2) clk = 1'b0;
            #(period_ns / 2);
        end
    end

    // ---------------------------------------------------------------------------
    // Sense amplifier outputs
    // ---------------------------------------------------------------------------

    always @(posedge sae) begin
        #(SENSE_DELAY);
        if (iso_n) q = WORD;
    end

    always @(negedge iso_n) q = 16'd0;

    // ---------------------------------------------------------------------------
    // Timing, window and end of the run
    // ---------------------------------------------------------------------------

    string sdf, vcd;
    real   start_ns, stop_ns;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "no +sdf= given");
        if (!$value$plusargs("stop=%f", stop_ns)) $fatal(1, "no +stop= given");
        $sdf_annotate(sdf, host.sequencer);
        fork
            #(stop_ns) $finish;
            if ($value$plusargs("vcd=%s", vcd)) begin
                if (!$value$plusargs("start=%f", start_ns)) $fatal(1, "+vcd= given without +start=");
                #(start_ns);
                $dumpfile(vcd);
                $dumpvars(2, host.sequencer);
            end
        join
    end

endmodule
