// ==============================================================================
// mobilekey_sequencer.sv -- power, evaluation and readout sequencer
// ==============================================================================

`timescale 1ns / 1ps

module mobilekey_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        START,
    input  logic        READ,
    input  logic [2:0]  ROW,
    input  logic [7:0]  CHALLENGE,
    input  logic [3:0]  REPEATS,
    input  logic [15:0] Q,
    output logic [15:0] RESPONSE,
    output logic [15:0] UNSTABLE,
    output logic        VALID,
    output logic        ERROR,
    output logic        BUSY,
    output logic        SLEEP,
    output logic        ISO,
    output logic [7:0]  LINE,
    output logic [7:0]  SEL,
    output logic        PRE_B,
    output logic        DIS,
    output logic        SAE,
    output logic        RAIL
);

    // ---------------------------------------------------------------------------
    // States and constants
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        S_DOWN     = 4'd0,
        S_ENTRY    = 4'd1,
        S_WAKE     = 4'd2,
        S_SETTLE   = 4'd3,
        S_IDLE     = 4'd4,
        S_RESET    = 4'd5,
        S_RELEASE  = 4'd6,
        S_RESOLVE  = 4'd7,
        S_CAPTURE  = 4'd8,
        S_READ     = 4'd9
    } state_t;

    // One pull-up and one pull-down branch per side
    localparam logic [7:0] DEFAULT_CHALLENGE = 8'b0101_0101;

    // Every pull-down challenge device on, every pull-up one off
    localparam logic [7:0] RESET_LINES = 8'b1111_0000;

    // Wake cycles after the synchronizer, the cycle that sees it included
    localparam logic [1:0] WAKE_WAIT = 2'd2;

    state_t      state, next_state;
    logic [1:0]  pd_sync;
    logic [1:0]  wait_count;
    logic [3:0]  repeat_count;
    logic [3:0]  repeat_target;
    logic [2:0]  row_reg;
    logic [7:0]  challenge_reg;
    logic [15:0] first_response;

    // ---------------------------------------------------------------------------
    // Challenge legality
    // ---------------------------------------------------------------------------

    function automatic logic [1:0] pop2(input logic [1:0] bits);
        return {1'b0, bits[0]} + {1'b0, bits[1]};
    endfunction

    function automatic logic legal(input logic [7:0] challenge);
        return (pop2(challenge[1:0]) == pop2(challenge[3:2])) && (challenge[1:0] != 2'b00)
            && (pop2(challenge[5:4]) == pop2(challenge[7:6])) && (challenge[5:4] != 2'b00);
    endfunction

    logic start_legal, start_go, start_refused, read_go;
    assign start_legal = legal(CHALLENGE);

    // ---------------------------------------------------------------------------
    // Power-down request synchronizer
    // ---------------------------------------------------------------------------

    logic pd_held;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], PD};
    end

    assign pd_held = pd_sync[1];

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------

    // A legal START already applied in settle goes on at once, so the first
    // response after a wake costs no idle cycle. Idle and capture precharge the
    // bitlines, so both take the next command.
    logic taking, repeating;
    assign repeating     = state == S_CAPTURE && repeat_count != repeat_target;
    assign taking        = (state == S_IDLE || state == S_CAPTURE && !repeating) && !pd_held;
    assign start_go      = START && start_legal
                           && (taking || state == S_SETTLE && challenge_reg == CHALLENGE);
    assign start_refused = START && !start_legal && taking;
    assign read_go       = READ && !START && taking;

    always_comb begin
        next_state = state;
        case (state)
            S_DOWN:     if (!pd_held) next_state = S_WAKE;
            S_ENTRY:    next_state = S_DOWN;
            S_WAKE:     if (wait_count == WAKE_WAIT - 2'd1) next_state = S_SETTLE;
            S_SETTLE: begin
                if (start_go) next_state = S_RESET;
                else          next_state = S_IDLE;
            end
            S_IDLE, S_CAPTURE: begin
                if (repeating)                      next_state = S_RESET;
                else if (pd_held && state == S_IDLE) next_state = S_ENTRY;
                else if (start_go)                  next_state = S_RESET;
                else if (read_go)                   next_state = S_READ;
                else                                next_state = S_IDLE;
            end
            S_RESET:    next_state = S_RELEASE;
            S_RELEASE:  next_state = S_RESOLVE;
            S_RESOLVE:  next_state = S_CAPTURE;
            S_READ:     next_state = S_CAPTURE;
            default:    next_state = S_DOWN;
        endcase
    end

    // ---------------------------------------------------------------------------
    // State and results
    // ---------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state          <= S_DOWN;
            wait_count     <= '0;
            repeat_count   <= '0;
            repeat_target  <= '0;
            row_reg        <= '0;
            challenge_reg  <= DEFAULT_CHALLENGE;
            first_response <= '0;
            RESPONSE       <= '0;
            UNSTABLE       <= '0;
            VALID          <= 1'b0;
            ERROR          <= 1'b0;
        end else begin
            state <= next_state;

            wait_count <= (state == S_WAKE) ? wait_count + 2'd1 : 2'd0;

            // Settle uses the challenge of a START that is already waiting
            if (state == S_WAKE && START && start_legal) challenge_reg <= CHALLENGE;

            if (start_go) begin
                row_reg       <= ROW;
                challenge_reg <= CHALLENGE;
                repeat_target <= REPEATS;
                repeat_count  <= '0;
                UNSTABLE      <= '0;
                VALID         <= 1'b0;
                ERROR         <= 1'b0;
            end

            if (start_refused) begin
                VALID <= 1'b0;
                ERROR <= 1'b1;
            end

            if (read_go) begin
                row_reg <= ROW;
                VALID   <= 1'b0;
                ERROR   <= 1'b0;
            end

            if (state == S_IDLE && pd_held) VALID <= 1'b0;

            // The SR latches hold the strobe result until this edge
            if (state == S_RESOLVE) begin
                if (repeat_count == '0) first_response <= Q;
                else                    UNSTABLE       <= UNSTABLE | (Q ^ first_response);
                if (repeat_count == repeat_target) begin
                    RESPONSE <= (repeat_count == '0) ? Q : first_response;
                    VALID    <= 1'b1;
                end
            end

            if (repeating) repeat_count <= repeat_count + 4'd1;

            if (state == S_READ) begin
                RESPONSE <= Q;
                VALID    <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Analog controls
    // ---------------------------------------------------------------------------

    logic       iso_reg, pre_b_reg, dis_reg, down_reg;
    logic [7:0] line_reg, sel_reg;
    logic       reset_rise, reset_fall, release_rise, release_fall, sense_rise, sense_fall;
    logic       rail_reg;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            iso_reg    <= 1'b1;
            pre_b_reg  <= 1'b1;
            dis_reg    <= 1'b1;
            down_reg   <= 1'b1;
            line_reg   <= '0;
            sel_reg    <= '0;
            reset_rise   <= 1'b0;
            release_rise <= 1'b0;
            sense_rise   <= 1'b0;
        end else begin
            iso_reg    <= (next_state == S_DOWN || next_state == S_ENTRY || next_state == S_WAKE
                           || next_state == S_SETTLE);
            down_reg   <= next_state == S_DOWN;
            dis_reg    <= (next_state == S_DOWN || next_state == S_ENTRY || next_state == S_WAKE
                           || next_state == S_SETTLE || next_state == S_RESET
                           || next_state == S_RELEASE);
            pre_b_reg  <= !((next_state == S_IDLE || next_state == S_CAPTURE));
            reset_rise   <= next_state == S_RESET;
            release_rise <= next_state == S_RELEASE;
            sense_rise   <= (next_state == S_RESOLVE || next_state == S_READ);

            // Idle holds the last legal challenge so that no cell floats
            if ((next_state == S_DOWN || next_state == S_WAKE))
                line_reg <= '0;
            else if (start_go)
                line_reg <= CHALLENGE;
            else if (next_state == S_SETTLE)
                line_reg <= (START && start_legal) ? CHALLENGE : challenge_reg;
            else if (next_state != S_ENTRY)
                line_reg <= challenge_reg;

            // The wordline is low through release, so the cell decides on its own
            // nodes, and rises again for the read in resolve.
            if (next_state == S_RESET || next_state == S_RESOLVE || next_state == S_READ)
                sel_reg <= 8'd1 << (start_go || read_go ? ROW : row_reg);
            else
                sel_reg <= '0;
        end
    end

    // Half-cycle events. At mid-reset the row rail falls and the challenge
    // reaches the cells while DIS clamps the bitlines. The wordline falls at the
    // start of release while DIS still clamps them, so the nodes float from a
    // level that no race between the two edges sets. At mid-release DIS falls,
    // the rail rises, so the cells decide, and the bitlines are precharged for
    // the read. The strobe fires at mid-cycle. RAIL comes straight from one
    // flop, because the rail driver of the selected row holds its state until
    // RAIL falls and a glitch would release the row early.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_fall   <= 1'b0;
            release_fall <= 1'b0;
            sense_fall   <= 1'b0;
            rail_reg     <= 1'b0;
        end else begin
            reset_fall   <= reset_rise;
            release_fall <= release_rise;
            sense_fall   <= sense_rise;
            rail_reg     <= reset_rise;
        end
    end

    assign LINE  = (reset_rise && !reset_fall) ? RESET_LINES : line_reg;
    assign SAE   = sense_rise && sense_fall;
    assign SEL   = sel_reg;
    assign ISO   = iso_reg;
    assign PRE_B = pre_b_reg && !(release_rise && release_fall);
    assign DIS   = dis_reg && !release_fall;
    assign RAIL  = rail_reg;
    assign BUSY  = !taking;

    // Release from power-down starts the header ramp at once, while entry
    // waits for the isolation cycle.
    assign SLEEP = PD && down_reg;

endmodule
