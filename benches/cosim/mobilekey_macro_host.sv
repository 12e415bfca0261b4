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
    output logic        RAIL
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
    logic [15:0] response, unstable;
    logic        valid, error, busy;
    logic        sleep, iso, pre_b, dis, sae, rail;
    logic [7:0]  line, sel;

    mobilekey_sequencer sequencer (
        .CLK(CLK), .RST_N(rst_n), .PD(pd), .START(start), .READ(read),
        .ROW(row), .CHALLENGE(challenge), .REPEATS(repeats), .Q(Q),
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
    // Command sequence
    // ---------------------------------------------------------------------------

    localparam int CHALLENGES = 8;
    logic [7:0] schedule [CHALLENGES] = '{
        8'b0101_0101, 8'b1010_1010, 8'b0110_0110, 8'b1001_1001,
        8'b1111_1111, 8'b0101_1111, 8'b1111_0101, 8'b1001_0110
    };

    // PD is released this long after a rising edge (make wake-offsets)
`ifndef RELEASE_OFFSET
`define RELEASE_OFFSET 0.1
`endif

    integer log_file;
    real    release_offset = `RELEASE_OFFSET;
    integer down_cycles = 4;

    task automatic evaluate(input logic [7:0] value);
        wait (!busy);
        @(negedge CLK);
        challenge = value;
        row       = 3'd0;
        start     = 1'b1;
        @(posedge valid or posedge error);
        start = 1'b0;
        if (error) $fdisplay(log_file, "error %0.3f %02h", $realtime, value);
        else       $fdisplay(log_file, "eval %0.3f %02h %04h", $realtime, value, response);
        $fflush(log_file);
    endtask

    task automatic read_row(input logic [2:0] which);
        wait (!busy);
        @(negedge CLK);
        row  = which;
        read = 1'b1;
        @(posedge valid);
        read = 1'b0;
        $fdisplay(log_file, "read %0.3f %0d %04h", $realtime, which, response); $fflush(log_file);
    endtask

    initial begin
        log_file = $fopen("macro_events.txt", "w");

        #0.1 rst_n = 1'b0;
        #0.4 ready = 1'b1;
        #1   rst_n = 1'b1;

        // Power-down, then release just after a rising edge
        repeat (down_cycles) @(posedge CLK);
        #(release_offset);
        $fdisplay(log_file, "release %0.3f", $realtime); $fflush(log_file);
        challenge = schedule[0];
        row       = 3'd0;
        start     = 1'b1;
        pd        = 1'b0;
        @(posedge valid);
        start = 1'b0;
        $fdisplay(log_file, "eval %0.3f %02h %04h", $realtime, schedule[0], response); $fflush(log_file);
        $fdisplay(log_file, "first_valid %0.3f", $realtime); $fflush(log_file);

        // Row 1 before every row 0 read, so a missing strobe cannot agree
        for (int index = 0; index < CHALLENGES; index++) begin
            if (index > 0) evaluate(schedule[index]);
            repeat (2) begin
                read_row(3'd1);
                read_row(3'd0);
            end
        end

        evaluate(schedule[0]);
        wait (!busy);
        $fdisplay(log_file, "done %0.3f", $realtime); $fflush(log_file);
        $fclose(log_file);
    end

endmodule
