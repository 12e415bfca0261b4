// ==============================================================================
// mobilekey_revision_compare.sv -- sequencer against its revision 2 copy
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_revision_compare;

    localparam int CYCLES = 400000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic        read = 1'b0;
    logic [2:0]  row = 3'd0;
    logic [7:0]  challenge = 8'b0101_0101;
    logic [3:0]  repeats = 4'd0;
    logic [15:0] q = 16'd0;

    always #10 clk = !clk;

    // ---------------------------------------------------------------------------
    // Both revisions on one set of inputs
    // ---------------------------------------------------------------------------

    logic [15:0] base_response, base_unstable, unstable;
    logic [31:0] response;
    logic        base_valid, base_error, base_busy, valid, error, busy;
    logic        base_sleep, base_iso, base_pre_b, base_dis, base_sae, base_rail;
    logic        sleep, iso, pre_b, dis, sae, rail;
    logic [7:0]  base_line, base_sel, line, sel;

    mobilekey_sequencer_base base (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .Q(q),
        .RESPONSE(base_response), .UNSTABLE(base_unstable), .VALID(base_valid),
        .ERROR(base_error), .BUSY(base_busy), .SLEEP(base_sleep), .ISO(base_iso),
        .LINE(base_line), .SEL(base_sel), .PRE_B(base_pre_b), .DIS(base_dis),
        .SAE(base_sae), .RAIL(base_rail)
    );

    mobilekey_sequencer sequencer (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .SCRAMBLE(8'd0), .Q(q),
        .RESPONSE(response), .UNSTABLE(unstable), .VALID(valid), .ERROR(error),
        .BUSY(busy), .SLEEP(sleep), .ISO(iso), .LINE(line), .SEL(sel),
        .PRE_B(pre_b), .DIS(dis), .SAE(sae), .RAIL(rail)
    );

    // The sense amplifiers give a new word at each strobe
    integer seed = 1;
    always @(posedge base_sae) q <= $random(seed);

    // ---------------------------------------------------------------------------
    // Comparison
    // ---------------------------------------------------------------------------

    integer samples = 0;
    integer mismatches = 0;

    task automatic compare(input string when);
        logic [135:0] expected, actual;
        expected = {16'd0, base_response, base_unstable, base_valid, base_error, base_busy,
                    base_sleep, base_iso, base_line, base_sel, base_pre_b, base_dis, base_sae,
                    base_rail, 58'd0};
        actual   = {response, unstable, valid, error, busy,
                    sleep, iso, line, sel, pre_b, dis, sae, rail, 58'd0};
        samples++;
        if (expected !== actual) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %0.1f ns (%s): revision 2 %h, now %h",
                         $realtime, when, expected, actual);
        end
    endtask

    always @(posedge clk) begin
        #9  compare("before the falling edge");
    end

    always @(negedge clk) begin
        #9  compare("before the rising edge");
    end

    always @(posedge clk) begin
        #1  compare("after the rising edge");
    end

    always @(negedge clk) begin
        #1  compare("after the falling edge");
    end

    // ---------------------------------------------------------------------------
    // Power-down requests
    // ---------------------------------------------------------------------------

    integer pd_seed = 2;

    initial begin
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        forever begin
            repeat (1 + {$random(pd_seed)} % 60) @(posedge clk);
            #({$random(pd_seed)} % 17 + 1.5);
            pd = 1'b0;
            repeat (2 + {$random(pd_seed)} % 500) @(posedge clk);
            #({$random(pd_seed)} % 17 + 1.5);
            pd = 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Commands, each held as a level until an edge with BUSY low
    // ---------------------------------------------------------------------------

    integer command_seed = 3;
    integer commands = 0;
    integer commands_in_wake = 0;
    integer resets = 0;

    // Most STARTs are legal, and most of them have few repeats
    function automatic logic [7:0] pick_challenge();
        logic [7:0] value;
        logic [1:0] pair [4] = '{2'b01, 2'b10, 2'b11, 2'b00};
        if ({$random(command_seed)} % 4 == 0) return $random(command_seed);
        value[1:0] = pair[{$random(command_seed)} % 3];
        value[3:2] = value[1:0] == 2'b11 ? 2'b11 : pair[{$random(command_seed)} % 2];
        value[5:4] = pair[{$random(command_seed)} % 3];
        value[7:6] = value[5:4] == 2'b11 ? 2'b11 : pair[{$random(command_seed)} % 2];
        return value;
    endfunction

    initial begin
        logic taken;
        @(posedge rst_n);
        forever begin
            // Every fourth command arrives during or just after a wake
            if ({$random(command_seed)} % 4 == 0) @(negedge sleep);
            repeat ({$random(command_seed)} % 8) @(posedge clk);
            if ({$random(command_seed)} % 2 == 0)
                repeat ({$random(command_seed)} % 40) @(posedge clk);
            #({$random(command_seed)} % 17 + 1.5);

            // A rare reset with the clock running
            if ({$random(command_seed)} % 500 == 0) begin
                rst_n = 1'b0;
                #3 rst_n = 1'b1;
                resets++;
            end

            row       = $random(command_seed);
            challenge = pick_challenge();
            repeats   = ({$random(command_seed)} % 3 == 0) ? $random(command_seed)
                                                              : {$random(command_seed)} % 3;
            if ({$random(command_seed)} % 3 == 0) read = 1'b1;
            else                                  start = 1'b1;
            commands++;
            if (sequencer.waking) commands_in_wake++;

            taken = 1'b0;
            while (!taken) begin
                @(negedge clk);
                taken = !busy;
                @(posedge clk);
            end
            repeat ({$random(command_seed)} % 4) @(posedge clk);
            #({$random(command_seed)} % 17 + 1.5);
            start = 1'b0;
            read  = 1'b0;
        end
    end

    // Coverage
    integer results = 0;
    integer refusals = 0;
    integer wakes = 0;
    integer repeated = 0;

    always @(posedge base_valid) results++;
    always @(posedge base_error) refusals++;
    always @(negedge base_sleep) wakes++;
    always @(posedge base_rail) if (base.repeat_count != 4'd0) repeated++;

    initial begin
        repeat (CYCLES) @(posedge clk);
        $display("revision 2 comparison: %0d cycles, %0d commands (%0d given in wake), %0d resets, %0d wakes",
                 CYCLES, commands, commands_in_wake, resets, wakes);
        $display("revision 2 comparison: %0d results, %0d refusals, %0d repeated evaluations",
                 results, refusals, repeated);
        $display("revision 2 comparison: %0d samples, %0d mismatches", samples, mismatches);
        if (mismatches != 0) $fatal(1, "the sequencer differs from revision 2 with SCRAMBLE = 0");
        $finish;
    end

endmodule
