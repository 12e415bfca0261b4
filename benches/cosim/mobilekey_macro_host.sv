// ==============================================================================
// mobilekey_macro_host.sv -- sequencer and command host for ngspice
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_macro_host (
    input  logic        CLK,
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

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic        read = 1'b0;
    logic [2:0]  row = 3'd0;
    logic [7:0]  challenge = 8'b0101_0101;
    logic [3:0]  repeats = 4'd0;
    logic [31:0] response;
    logic [15:0] unstable;
    logic        valid, error, busy;
    logic        sleep, iso, pre_b, dis, sae, rail;
    logic [7:0]  line, sel;

    mobilekey_sequencer sequencer (
        .CLK(CLK), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .SCRAMBLE(8'd0), .Q(Q),
        .RESPONSE(response), .UNSTABLE(unstable), .VALID(valid), .ERROR(error),
        .BUSY(busy), .SLEEP(sleep), .ISO(iso), .LINE(line), .SEL(sel),
        .PRE_B(pre_b), .DIS(dis), .SAE(sae), .RAIL(rail)
    );

    // d_cosim passes no output value before the first change, so every output
    // is held at 0 until the sequencer has been reset. Controls that are high
    // in power-down leave inverted and pass a kit inverter, so the operating
    // point already sees the macro powered down.
    logic ready = 1'b0;

    assign SLEEP_N = ready & !sleep;
    assign ISO_N   = ready & !iso;
    assign LINE    = ready ? line : 8'd0;
    assign SEL     = ready ? sel : 8'd0;
    assign PRE     = ready & !pre_b;
    assign DIS_N   = ready & !dis;
    assign SAE     = ready & sae;
    assign RAIL    = ready & rail;

    // ---------------------------------------------------------------------------
    // Time points of the analog solver
    // ---------------------------------------------------------------------------

    // The deck's maximum step is 2 ns. STEP toggles every 0.8 ns from the
    // fall of DIS until the strobe of the resolve cycle, while the cells
    // decide; at SS, 1.62 V, -40 C a cell can turn over 8 ns after DIS and
    // reach full swing only once the wordline rises. The solver cuts its step
    // to a tenth after each breakpoint of the bridge and at most doubles it
    // from there, so no step there exceeds about 0.45 ns. Marks every 0.5 ns
    // would cost half as many points again.
    localparam real STEP_NS = 0.8;
    localparam int  RELEASE_STEPS = 26;

    logic step_toggle = 1'b0;
    assign STEP = step_toggle;

    task automatic mark(input int steps);
        repeat (steps) begin
            #(STEP_NS);
            step_toggle = !step_toggle;
        end
    endtask

    always @(negedge dis) if (ready) mark(RELEASE_STEPS);

    // The wordline falls on the edge that ends the reset cycle, half a period
    // after RAIL rises, and sets the level from which the cells float
    localparam real HALF_PERIOD_NS = 10.0;
    localparam int  WORDLINE_STEPS = 4;

    always @(posedge rail) if (ready) begin
        #(HALF_PERIOD_NS);
        mark(WORDLINE_STEPS);
    end

    // ---------------------------------------------------------------------------
    // Command sequence
    // ---------------------------------------------------------------------------

    // The wake evaluates the class that measures costliest, two pull-up and
    // one pull-down branch per side
    localparam int CHALLENGES = 8;
    logic [7:0] schedule [CHALLENGES] = '{
        8'b0101_1111, 8'b0101_0101, 8'b1010_1010, 8'b0110_0110,
        8'b1001_1001, 8'b1111_1111, 8'b1111_0101, 8'b1001_0110
    };

    // Row 1 takes the class of the wake as well, so that class is also
    // evaluated once after a read and not only after a wake. Its pull-down
    // branches are crossed (A1 and B0), which a cell drawn as an exact mirror
    // image would not match.
    localparam logic [7:0] ROW1_CHALLENGE = 8'b0110_1111;

    // PD is released this long after a rising edge (make wake-offsets)
`ifndef RELEASE_OFFSET
`define RELEASE_OFFSET 0.1
`endif

    integer log_file;
    real    release_offset = `RELEASE_OFFSET;

    task automatic log_result(input string kind, input logic [2:0] which, input logic [7:0] value);
        if (kind == "eval")
            $fdisplay(log_file, "eval %0.3f %0d %02h %04h", $realtime, which, value, response[15:0]);
        else if (kind == "read")
            $fdisplay(log_file, "read %0.3f %0d %04h", $realtime, which, response[15:0]);
        else
            $fdisplay(log_file, "%s %0.3f", kind, $realtime);
        $fflush(log_file);
    endtask

    // Release just after a rising edge, with the first START already waiting
    task automatic wake(input integer down_cycles, input logic [7:0] value);
        repeat (down_cycles) @(posedge CLK);
        #(release_offset);
        log_result("release", 3'd0, 8'd0);
        challenge = value;
        row       = 3'd0;
        start     = 1'b1;
        pd        = 1'b0;
        @(posedge valid);
        start = 1'b0;
        log_result("eval", 3'd0, value);
        log_result("first_valid", 3'd0, 8'd0);
    endtask

    task automatic evaluate(input logic [2:0] which, input logic [7:0] value);
        wait (!busy);
        @(negedge CLK);
        challenge = value;
        row       = which;
        start     = 1'b1;
        @(posedge valid or posedge error);
        start = 1'b0;
        if (error) begin
            $fdisplay(log_file, "error %0.3f %02h", $realtime, value);
            $fflush(log_file);
        end else begin
            log_result("eval", which, value);
        end
    endtask

    task automatic read_row(input logic [2:0] which);
        wait (!busy);
        @(negedge CLK);
        row  = which;
        read = 1'b1;
        @(posedge valid);
        read = 1'b0;
        log_result("read", which, 8'd0);
    endtask

    // Row 1 once after each evaluation of row 0, which must keep its own
    // evaluation, then row 0 twice
    task automatic read_rows();
        read_row(3'd1);
        read_row(3'd0);
        read_row(3'd0);
    endtask

    // A row not evaluated since the wake must be refused
    task automatic read_refused(input logic [2:0] which);
        wait (!busy);
        @(negedge CLK);
        row  = which;
        read = 1'b1;
        @(posedge valid or posedge error);
        read = 1'b0;
        if (error)
            $fdisplay(log_file, "refused %0.3f %0d", $realtime, which);
        else
            log_result("read", which, 8'd0);
        $fflush(log_file);
    endtask

    // PD from a powered state: the sequencer isolates first, then sleeps
    task automatic power_down();
        wait (!busy);
        @(negedge CLK);
        pd = 1'b1;
        log_result("power_down", 3'd0, 8'd0);
        repeat (3) @(posedge CLK);
    endtask

    initial begin
        log_file = $fopen("macro_events.txt", "w");

        #0.1 rst_n = 1'b0;
        #0.4 ready = 1'b1;
        #1   rst_n = 1'b1;

        // Wake, evaluation and one read make the energy window
        wake(1, schedule[0]);
        read_row(3'd0);

        // Row 1 gets its own evaluation before any read of it, which every
        // later read of row 1 must return
        evaluate(3'd1, ROW1_CHALLENGE);
        read_rows();

        for (int index = 1; index < CHALLENGES; index++) begin
            evaluate(3'd0, schedule[index]);
            read_rows();
        end
        read_row(3'd1);

        // The single-branch challenge, slowest to decide, after the second
        // wake, against its evaluation before the power-down
        power_down();
        wake(4, schedule[1]);
        read_refused(3'd1);
        wait (!busy);
        log_result("done", 3'd0, 8'd0);
        $fclose(log_file);
    end

endmodule
