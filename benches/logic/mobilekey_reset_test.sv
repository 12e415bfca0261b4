// ==============================================================================
// mobilekey_reset_test.sv -- unknown sequencer outputs around reset
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic        read = 1'b0;
    logic [2:0]  row = 3'd2;
    logic [7:0]  challenge = 8'b0110_1001;
    logic [3:0]  repeats = 4'd3;
    logic [7:0]  scramble = 8'd20;
    logic [15:0] q = 16'hA5C3;

    logic [31:0] response;
    logic [15:0] unstable;
    logic        valid, error, busy, sleep, iso, pre_b, dis, sae, rail;
    logic [7:0]  line, sel;

    always #10 clk = !clk;

    mobilekey_sequencer sequencer (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .SCRAMBLE(scramble), .Q(q),
        .RESPONSE(response), .UNSTABLE(unstable), .VALID(valid), .ERROR(error),
        .BUSY(busy), .SLEEP(sleep), .ISO(iso), .LINE(line), .SEL(sel),
        .PRE_B(pre_b), .DIS(dis), .SAE(sae), .RAIL(rail)
    );

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    localparam int OUTPUTS = 13;
    string  names [OUTPUTS] = '{"RESPONSE", "UNSTABLE", "VALID", "ERROR", "BUSY", "SLEEP",
                                "ISO", "LINE", "SEL", "PRE_B", "DIS", "SAE", "RAIL"};
    logic   unknown [OUTPUTS];
    integer samples = 0;
    integer line_failures = 0;
    integer unknown_count = 0;
    string  phase = "before reset";

    initial foreach (unknown[index]) unknown[index] = 1'b0;

    task automatic check_outputs();
        logic known [OUTPUTS];
        known = '{!$isunknown(response), !$isunknown(unstable), !$isunknown(valid),
                  !$isunknown(error), !$isunknown(busy), !$isunknown(sleep), !$isunknown(iso),
                  !$isunknown(line), !$isunknown(sel), !$isunknown(pre_b), !$isunknown(dis),
                  !$isunknown(sae), !$isunknown(rail)};
        samples++;
        foreach (known[index])
            if (!known[index] && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output %s at %0.1f ns, %s", names[index], $realtime, phase);
            end
    endtask

    function automatic logic legal(input logic [7:0] value);
        return $countones(value[1:0]) == $countones(value[3:2]) && value[1:0] != 2'b00
            && $countones(value[5:4]) == $countones(value[7:6]) && value[5:4] != 2'b00;
    endfunction

    // LINE carries a legal challenge from settle on, except in the first half of reset
    task automatic check_line();
        if (!iso && sel != 8'd0 && dis && !rail) return;
        if (!legal(line)) begin
            line_failures++;
            $display("LINE %b at %0.1f ns is not a legal challenge, %s", line, $realtime, phase);
        end
    endtask

    logic checking = 1'b0;
    logic powered = 1'b0;

    always @(posedge clk) if (checking) begin
        #1 check_outputs();
        if (powered) check_line();
        #8 check_outputs();
    end

    always @(negedge clk) if (checking) begin
        #1 check_outputs();
        if (powered) check_line();
        #8 check_outputs();
    end

    // A READ after reset finds no row evaluated, so it must be refused at once,
    // and its SCRAMBLE must not delay the refusal or bring a VALID later
    integer read_failures = 0;

    task automatic read_after_reset();
        #4 read = 1'b1;
        @(posedge clk);
        #4 read = 1'b0;
        if (error !== 1'b1 || valid !== 1'b0 || busy !== 1'b0) begin
            read_failures++;
            $display("READ at %0.1f ns, %s: ERROR %b, VALID %b, BUSY %b", $realtime, phase, error,
                     valid, busy);
        end
        repeat (scramble + 2) begin
            @(posedge clk);
            #4 if (error !== 1'b1 || valid !== 1'b0) begin
                read_failures++;
                $display("after a READ at %0.1f ns, %s: ERROR %b, VALID %b", $realtime, phase, error,
                         valid);
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    // Waits for the settle cycle, the first with LINE driven after a wake
    task automatic wait_for_settle();
        int count = 0;
        while (line == 8'd0 && count < 20) begin
            @(posedge clk);
            #2 count++;
        end
        if (line == 8'd0) begin
            $display("no settle cycle within 20 cycles of the release of PD");
            line_failures++;
        end
        powered = 1'b1;
    endtask

    initial begin
        // Clock running and inputs defined before the first reset
        repeat (3) @(posedge clk);

        #5 rst_n = 1'b0;
        phase = "in reset";
        #1 check_outputs();
        checking = 1'b1;
        repeat (4) @(posedge clk);

        #7 rst_n = 1'b1;
        phase = "after reset, PD held";
        repeat (5) @(posedge clk);

        #4 pd = 1'b0;
        phase = "in wake";
        wait_for_settle();
        phase = "settle and idle";
        repeat (4) @(posedge clk);
        phase = "READ after reset";
        read_after_reset();

        // A reset during the scrambler steps of a screened START
        #4 start = 1'b1;
        phase = "in an evaluation";
        @(posedge clk);
        #4 start = 1'b0;
        repeat (3 + 4 * 3 + 5) @(posedge clk);
        #6 rst_n = 1'b0;
        powered = 1'b0;
        phase = "in reset from the scrambler steps";
        #1 check_outputs();
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        phase = "in wake after reset";
        wait_for_settle();
        phase = "settle and idle after reset";
        repeat (6) @(posedge clk);
        phase = "READ of the row evaluated before the reset";
        read_after_reset();

        // Power-down from idle
        #4 pd = 1'b1;
        powered = 1'b0;
        phase = "in power-down entry";
        repeat (6) @(posedge clk);
        checking = 1'b0;
        #1;

        foreach (unknown[index]) unknown_count += unknown[index];
        $display("reset test: %0d samples of %0d outputs", samples, OUTPUTS);
        if (line_failures != 0)
            $fatal(1, "reset test: %0d samples with an illegal LINE after wake", line_failures);
        if (read_failures != 0)
            $fatal(1, "reset test: %0d samples of a READ after reset not refused", read_failures);
        $display("reset_unknowns = %0d", unknown_count);
        $finish;
    end

endmodule
