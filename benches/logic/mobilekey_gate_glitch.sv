// ==============================================================================
// mobilekey_gate_glitch.sv -- glitches on the routed sequencer's analog controls
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_gate_glitch;

    localparam real GLITCH_WIDTH = 2.0;
    localparam real INPUT_DELAY  = 2.0;
    localparam real SENSE_DELAY  = 3.0;
    localparam int  WAIT_LIMIT   = 200;
    localparam int  COMMANDS     = 300;
    localparam int  LISTED       = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic        read = 1'b0;
    logic [2:0]  row = 3'd0;
    logic [7:0]  challenge = 8'b0101_0101;
    logic [3:0]  repeats = 4'd0;
    logic [7:0]  scramble = 8'd0;
    logic [15:0] q = 16'd0;

    always #10 clk = !clk;

    // Sense amplifier words, a new one every cycle after the strobe edge
    integer seed = 11;
    always @(negedge clk) q <= #(SENSE_DELAY) $random(seed);

    // ---------------------------------------------------------------------------
    // Routed netlist and RTL on one set of inputs
    // ---------------------------------------------------------------------------

    logic [31:0] gate_response, rtl_response;
    logic [15:0] gate_unstable, rtl_unstable;
    logic        gate_valid, gate_error, gate_busy, rtl_valid, rtl_error, rtl_busy;
    logic        gate_sleep, gate_iso, gate_pre_b, gate_dis, gate_sae, gate_rail;
    logic        rtl_sleep, rtl_iso, rtl_pre_b, rtl_dis, rtl_sae, rtl_rail;
    logic [7:0]  gate_line, gate_sel, rtl_line, rtl_sel;

    mobilekey_sequencer gates (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .SCRAMBLE(scramble), .Q(q),
        .RESPONSE(gate_response), .UNSTABLE(gate_unstable), .VALID(gate_valid),
        .ERROR(gate_error), .BUSY(gate_busy), .SLEEP(gate_sleep), .ISO(gate_iso),
        .LINE(gate_line), .SEL(gate_sel), .PRE_B(gate_pre_b), .DIS(gate_dis),
        .SAE(gate_sae), .RAIL(gate_rail)
    );

    mobilekey_sequencer_rtl reference (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .SCRAMBLE(scramble), .Q(q),
        .RESPONSE(rtl_response), .UNSTABLE(rtl_unstable), .VALID(rtl_valid),
        .ERROR(rtl_error), .BUSY(rtl_busy), .SLEEP(rtl_sleep), .ISO(rtl_iso),
        .LINE(rtl_line), .SEL(rtl_sel), .PRE_B(rtl_pre_b), .DIS(rtl_dis),
        .SAE(rtl_sae), .RAIL(rtl_rail)
    );

    // ---------------------------------------------------------------------------
    // Controls as one vector of bits
    // ---------------------------------------------------------------------------

    localparam int BITS = 22;

    logic [BITS-1:0] gate_controls, rtl_controls;
    assign gate_controls = {gate_sleep, gate_iso, gate_line, gate_sel, gate_pre_b, gate_dis,
                            gate_sae, gate_rail};
    assign rtl_controls  = {rtl_sleep, rtl_iso, rtl_line, rtl_sel, rtl_pre_b, rtl_dis,
                            rtl_sae, rtl_rail};

    function automatic string bit_name(input int index);
        if (index == 21) return "SLEEP";
        if (index == 20) return "ISO";
        if (index >= 12) return $sformatf("LINE[%0d]", index - 12);
        if (index >= 4)  return $sformatf("SEL[%0d]", index - 4);
        if (index == 3)  return "PRE_B";
        if (index == 2)  return "DIS";
        if (index == 1)  return "SAE";
        return "RAIL";
    endfunction

    function automatic string level_name(input logic level);
        if (level === 1'b1) return "high";
        if (level === 1'b0) return "low";
        return "unknown";
    endfunction

    function automatic string state_name(input int state);
        case (state)
            0:       return "DOWN";
            1:       return "ENTRY";
            2:       return "WAKE";
            3:       return "SETTLE";
            4:       return "IDLE";
            5:       return "RESET";
            6:       return "RELEASE";
            7:       return "RESOLVE";
            8:       return "CAPTURE";
            9:       return "READ";
            10:      return "SCRAMBLE";
            default: return "no state";
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Pulse monitor
    // ---------------------------------------------------------------------------

    logic   monitoring = 1'b0;
    integer glitches = 0;
    integer pulses [BITS];
    integer bit_glitches [BITS];
    real    narrowest [BITS];

    for (genvar index = 0; index < BITS; index++) begin : pulse_monitor
        real  last_change;
        logic seen = 1'b0;
        logic level;

        initial begin
            pulses[index] = 0;
            bit_glitches[index] = 0;
            narrowest[index] = 1.0e9;
        end

        always @(gate_controls[index]) begin
            if (!monitoring) begin
                seen = 1'b0;
            end else begin
                if (seen) begin
                    real width;
                    width = $realtime - last_change;
                    pulses[index]++;
                    if (width < narrowest[index]) narrowest[index] = width;
                    if (width < GLITCH_WIDTH) begin
                        glitches++;
                        bit_glitches[index]++;
                        if (glitches <= LISTED)
                            $display("glitch on %s at %0.3f ns, %0.3f ns %s, RTL in %s",
                                     bit_name(index), last_change, width, level_name(level),
                                     state_name(reference.state));
                    end
                end
                seen = 1'b1;
                last_change = $realtime;
                level = gate_controls[index];
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Comparison with the RTL
    // ---------------------------------------------------------------------------

    // Controls at the middle of each half cycle, the other outputs just ahead of
    // the rising edge, where the slow corner has settled them
    integer samples = 0;
    integer mismatches = 0;
    integer output_mismatches = 0;

    task automatic compare_controls(input string half);
        samples++;
        for (int index = 0; index < BITS; index++)
            if (gate_controls[index] !== rtl_controls[index]) begin
                mismatches++;
                if (mismatches <= LISTED)
                    $display("mismatch on %s at %0.1f ns (%s): netlist %b, RTL %b",
                             bit_name(index), $realtime, half, gate_controls[index],
                             rtl_controls[index]);
            end
    endtask

    task automatic compare_outputs();
        logic [50:0] gate_word, rtl_word;
        gate_word = {gate_response, gate_unstable, gate_valid, gate_error, gate_busy};
        rtl_word  = {rtl_response, rtl_unstable, rtl_valid, rtl_error, rtl_busy};
        if (gate_word !== rtl_word) begin
            output_mismatches++;
            if (output_mismatches <= LISTED)
                $display("output mismatch at %0.1f ns: netlist %h, RTL %h",
                         $realtime, gate_word, rtl_word);
        end
    endtask

    always @(posedge clk) if (monitoring) begin
        #5 compare_controls("first half");
        #14 compare_outputs();
    end

    always @(negedge clk) if (monitoring) begin
        #5 compare_controls("second half");
    end

    // ---------------------------------------------------------------------------
    // States covered
    // ---------------------------------------------------------------------------

    localparam int STATES = 11;

    integer state_cycles [STATES];
    integer settle_starts = 0;
    integer capture_starts = 0;

    initial foreach (state_cycles[index]) state_cycles[index] = 0;

    always @(posedge clk) if (monitoring) begin
        if (reference.state < STATES) state_cycles[reference.state]++;
        if (reference.state == 3 && reference.next_state == 5) settle_starts++;
        if (reference.state == 8 && reference.next_state == 5 && reference.start_go)
            capture_starts++;
    end

    // ---------------------------------------------------------------------------
    // Annotation check
    // ---------------------------------------------------------------------------

    // ISO comes from one flop through the clock tree and an output buffer, so
    // its delay after the clock edge is zero unless the SDF applied
    real clock_edge = 0.0;
    real clock_to_iso = -1.0;

    always @(posedge clk) clock_edge = $realtime;

    always @(gate_iso) if (monitoring && clock_to_iso < 0.0) begin
        clock_to_iso = $realtime - clock_edge;
        $display("clock to ISO: %0.3f ns", clock_to_iso);
        if (clock_to_iso < 0.1)
            $fatal(1, "gate glitch bench: ISO follows the clock with no delay, the SDF did not apply");
    end

    // ---------------------------------------------------------------------------
    // Commands
    // ---------------------------------------------------------------------------

    task automatic at_input_time();
        @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) at_input_time();
    endtask

    // Waits for the RTL to take commands, BUSY low after a rising edge
    task automatic wait_ready(input string what);
        int count;
        count = 0;
        at_input_time();
        while (rtl_busy !== 1'b0) begin
            if (++count > WAIT_LIMIT)
                $fatal(1, "gate glitch bench: no ready cycle within %0d cycles (%s)",
                       WAIT_LIMIT, what);
            at_input_time();
        end
    endtask

    task automatic command(input logic is_start, input logic [2:0] row_value,
                           input logic [7:0] challenge_value, input logic [3:0] repeats_value,
                           input logic [7:0] scramble_value);
        start     = is_start;
        read      = !is_start;
        row       = row_value;
        challenge = challenge_value;
        repeats   = repeats_value;
        scramble  = scramble_value;
        at_input_time();
        start = 1'b0;
        read  = 1'b0;
    endtask

    task automatic evaluate(input logic [2:0] row_value, input logic [7:0] challenge_value,
                            input logic [3:0] repeats_value, input logic [7:0] scramble_value);
        wait_ready("evaluation");
        command(1'b1, row_value, challenge_value, repeats_value, scramble_value);
    endtask

    task automatic read_row(input logic [2:0] row_value, input logic [7:0] scramble_value);
        wait_ready("read");
        command(1'b0, row_value, challenge, 4'd0, scramble_value);
    endtask

    // Legal halves of a challenge
    function automatic logic [3:0] legal_half(input int pick);
        case (pick % 5)
            0:       return 4'b0101;
            1:       return 4'b0110;
            2:       return 4'b1001;
            3:       return 4'b1010;
            default: return 4'b1111;
        endcase
    endfunction

    integer command_seed = 5;

    // Seeded commands with idle gaps, so that each line meets the reset edge
    // rising, falling and held, both from idle and from capture
    task automatic random_commands(input int count);
        int         kind;
        logic [2:0] row_value;
        logic [7:0] challenge_value;
        logic [3:0] repeats_value;
        logic [7:0] scramble_value;
        for (int number = 0; number < count; number++) begin
            kind            = $unsigned($random(command_seed)) % 20;
            row_value       = $random(command_seed);
            challenge_value = {legal_half($unsigned($random(command_seed))),
                               legal_half($unsigned($random(command_seed)))};
            repeats_value   = $unsigned($random(command_seed)) % 3;
            scramble_value  = $unsigned($random(command_seed)) % 4;
            if (kind < 14) begin
                evaluate(row_value, challenge_value, repeats_value, scramble_value);
            end else if (kind < 18) begin
                read_row(row_value, scramble_value);
            end else begin
                challenge_value[1:0] = 2'b00;
                evaluate(row_value, challenge_value, repeats_value, scramble_value);
            end
            if ($unsigned($random(command_seed)) % 3 == 0)
                wait_cycles(1 + $unsigned($random(command_seed)) % 3);
        end
    endtask

    task automatic wait_sleep();
        int count;
        count = 0;
        while (rtl_sleep !== 1'b1) begin
            if (++count > WAIT_LIMIT)
                $fatal(1, "gate glitch bench: no SLEEP within %0d cycles", WAIT_LIMIT);
            at_input_time();
        end
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    string sdf_file, corner;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file) || !$value$plusargs("corner=%s", corner))
            $fatal(1, "gate glitch bench: +sdf=FILE and +corner=NAME are needed");
        $sdf_annotate(sdf_file, gates);

        // Reset with PD held
        wait_cycles(2);
        rst_n = 1'b0;
        wait_cycles(2);
        monitoring = 1'b1;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(4);

        // Wake with a START kept through wake and settle
        pd = 1'b0;
        wait_cycles(3);
        command(1'b1, 3'd1, 8'b0110_1001, 4'd0, 8'd0);

        // Evaluations, every line toggled at the reset edge, with and without
        // an idle cycle ahead of the reset
        evaluate(3'd2, 8'b1010_1010, 4'd0, 8'd0);
        evaluate(3'd5, 8'b0101_0101, 4'd2, 8'd0);
        wait_cycles(3);
        evaluate(3'd7, 8'b1001_0110, 4'd2, 8'd3);
        evaluate(3'd0, 8'b1111_1111, 4'd0, 8'd3);
        wait_cycles(2);
        evaluate(3'd6, 8'b0101_1010, 4'd0, 8'd0);

        // Reads, then an illegal START and a legal one behind it
        read_row(3'd3, 8'd0);
        read_row(3'd4, 8'd3);
        evaluate(3'd2, 8'b0000_0011, 4'd0, 8'd0);
        wait_cycles(2);
        if (rtl_error !== 1'b1) $fatal(1, "gate glitch bench: the illegal START was taken");
        evaluate(3'd1, 8'b1010_0101, 4'd2, 8'd3);

        // PD during an evaluation, then a wake with no command kept
        evaluate(3'd5, 8'b1001_1001, 4'd2, 8'd0);
        wait_cycles(2);
        pd = 1'b1;
        wait_sleep();
        wait_cycles(5);
        pd = 1'b0;
        evaluate(3'd3, 8'b0110_0110, 4'd0, 8'd0);
        random_commands(COMMANDS);
        wait_ready("last evaluation");
        wait_cycles(2);
        monitoring = 1'b0;

        // Results
        for (int index = 0; index < STATES; index++)
            if (state_cycles[index] == 0)
                $fatal(1, "gate glitch bench: the RTL never reached %s", state_name(index));
        if (settle_starts == 0 || capture_starts == 0)
            $fatal(1, "gate glitch bench: no START taken in settle or in capture");
        if (clock_to_iso < 0.0) $fatal(1, "gate glitch bench: ISO never changed");
        $display("corner %s, SDF %s", corner, sdf_file);
        $display("%-9s %7s %9s %14s", "control", "pulses", "glitches", "narrowest ns");
        for (int index = BITS - 1; index >= 0; index--)
            $display("%-9s %7d %9d %14.3f", bit_name(index), pulses[index], bit_glitches[index],
                     pulses[index] == 0 ? 0.0 : narrowest[index]);
        $display("%-9s %7s", "state", "cycles");
        for (int index = 0; index < STATES; index++)
            $display("%-9s %7d", state_name(index), state_cycles[index]);
        $display("START taken in settle %0d times, in capture %0d times", settle_starts,
                 capture_starts);
        $display("samples = %0d", samples);
        $display("glitches = %0d", glitches);
        $display("mismatches = %0d", mismatches);
        $display("output_mismatches = %0d", output_mismatches);
        $finish;
    end

endmodule
