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
    input  logic [7:0]  SCRAMBLE,
    input  logic [15:0] Q,
    output logic [31:0] RESPONSE,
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
        S_READ     = 4'd9,
        S_SCRAMBLE = 4'd10
    } state_t;

    // One pull-up and one pull-down branch per side
    localparam logic [7:0] DEFAULT_CHALLENGE = 8'b0101_0101;

    // Every pull-down challenge device on, every pull-up one off
    localparam logic [7:0] RESET_LINES = 8'b1111_0000;

    // Wake cycles after the synchronizer, the cycle that sees it included
    localparam logic [1:0] WAKE_WAIT = 2'd2;

    // Galois feedback of x^32 + x^30 + x^26 + x^25 + 1, shifting right
    localparam logic [31:0] SCRAMBLE_TAPS = 32'hA300_0000;

    state_t      state, next_state;
    logic [1:0]  pd_sync;
    logic [1:0]  wait_count;
    logic [3:0]  repeat_count;
    logic [3:0]  repeat_target;
    logic [2:0]  row_reg;
    logic [7:0]  challenge_reg;
    logic [15:0] first_response;
    logic [7:0]  scramble_steps;
    logic [7:0]  steps_left;
    logic [31:0] scramble_state;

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

    logic start_legal, start_go, start_refused, read_go, read_refused;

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
    // Commands held through wake
    // ---------------------------------------------------------------------------

    // BUSY is high through wake and settle, so a START or READ pulse given
    // there is kept here and run once the sequencer can take it. The first one
    // is kept, START ahead of READ in the same cycle.
    logic       held, held_start;
    logic [2:0] held_row;
    logic [7:0] held_challenge;
    logic [3:0] held_repeats;
    logic [7:0] held_scramble;
    logic       waking, holding;

    logic       command_start, command_read;
    logic [2:0] command_row;
    logic [7:0] command_challenge;
    logic [3:0] command_repeats;
    logic [7:0] command_scramble;

    assign command_start     = held ? held_start : START;
    assign command_read      = held ? !held_start : READ;
    assign command_row       = held ? held_row : ROW;
    assign command_challenge = held ? held_challenge : CHALLENGE;
    assign command_repeats   = held ? held_repeats : REPEATS;
    assign command_scramble  = held ? held_scramble : SCRAMBLE;
    assign start_legal       = legal(command_challenge);

    assign waking  = (state == S_DOWN && !pd_held) || state == S_WAKE || state == S_SETTLE;
    assign holding = waking && !held && (START || READ) && !start_go;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            held           <= 1'b0;
            held_start     <= 1'b0;
            held_row       <= '0;
            held_challenge <= '0;
            held_repeats   <= '0;
            held_scramble  <= '0;
        end else if (holding) begin
            held           <= 1'b1;
            held_start     <= START;
            held_row       <= ROW;
            held_challenge <= CHALLENGE;
            held_repeats   <= REPEATS;
            held_scramble  <= SCRAMBLE;
        end else if (start_go || start_refused || read_go || read_refused
                     || next_state == S_ENTRY) begin
            held <= 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Rows evaluated since the last wake
    // ---------------------------------------------------------------------------

    // Power-down and wake hold LINE at 0, so settle resolves every cell on the
    // idle challenge. A READ is refused, as an illegal START is, for a row that
    // no START has evaluated since entry. A row counts from the capture cycle
    // of its last repeat, the first cycle that can take a READ of it.
    logic [7:0] evaluated;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            evaluated <= '0;
        else if (next_state == S_ENTRY)
            evaluated <= '0;
        else if (state == S_RESOLVE && repeat_count == repeat_target)
            evaluated[row_reg] <= 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------

    // A legal START already applied in settle goes on at once, so the first
    // response after a wake costs no idle cycle. Idle and capture precharge the
    // bitlines, so both take the next command.
    logic taking, repeating, stepping;
    assign repeating     = state == S_CAPTURE && repeat_count != repeat_target;
    assign stepping      = steps_left != '0;
    assign taking        = (state == S_IDLE || state == S_CAPTURE && !repeating && !stepping)
                           && !pd_held;
    assign start_go      = command_start && start_legal
                           && (taking || state == S_SETTLE && challenge_reg == command_challenge);
    assign start_refused = command_start && !start_legal && taking;
    assign read_go       = command_read && !command_start && taking && evaluated[command_row];
    assign read_refused  = command_read && !command_start && taking && !evaluated[command_row];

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
                else if (steps_left > 8'd1)         next_state = S_SCRAMBLE;
                else if (stepping)                  next_state = S_IDLE;
                else if (pd_held && state == S_IDLE) next_state = S_ENTRY;
                else if (start_go)                  next_state = S_RESET;
                else if (read_go)                   next_state = S_READ;
                else                                next_state = S_IDLE;
            end
            S_RESET:    next_state = S_RELEASE;
            S_RELEASE:  next_state = S_RESOLVE;
            S_RESOLVE:  next_state = S_CAPTURE;
            S_READ:     next_state = S_CAPTURE;
            S_SCRAMBLE: if (steps_left == 8'd1) next_state = S_IDLE;
            default:    next_state = S_DOWN;
        endcase
    end

    // ---------------------------------------------------------------------------
    // State and results
    // ---------------------------------------------------------------------------

    logic        finishing;
    logic [15:0] raw_response;
    logic [31:0] scramble_next;

    assign finishing     = state == S_RESOLVE && repeat_count == repeat_target || state == S_READ;
    assign raw_response  = (state == S_RESOLVE && repeat_count != '0) ? first_response : Q;
    assign scramble_next = {1'b0, scramble_state[31:1]} ^ (scramble_state[0] ? SCRAMBLE_TAPS : '0);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state          <= S_DOWN;
            wait_count     <= '0;
            repeat_count   <= '0;
            repeat_target  <= '0;
            row_reg        <= '0;
            challenge_reg  <= DEFAULT_CHALLENGE;
            first_response <= '0;
            scramble_steps <= '0;
            steps_left     <= '0;
            scramble_state <= '0;
            RESPONSE       <= '0;
            UNSTABLE       <= '0;
            VALID          <= 1'b0;
            ERROR          <= 1'b0;
        end else begin
            state <= next_state;

            wait_count <= (state == S_WAKE) ? wait_count + 2'd1 : 2'd0;

            // Settle applies the challenge of a START that arrived in wake
            if (holding && state != S_SETTLE && START && legal(CHALLENGE))
                challenge_reg <= CHALLENGE;

            if (start_go) begin
                row_reg        <= command_row;
                challenge_reg  <= command_challenge;
                repeat_target  <= command_repeats;
                scramble_steps <= command_scramble;
                repeat_count   <= '0;
                UNSTABLE       <= '0;
                VALID          <= 1'b0;
                ERROR          <= 1'b0;
            end

            if (start_refused || read_refused) begin
                VALID <= 1'b0;
                ERROR <= 1'b1;
            end

            if (read_go) begin
                row_reg        <= command_row;
                scramble_steps <= command_scramble;
                VALID          <= 1'b0;
                ERROR          <= 1'b0;
            end

            if (state == S_IDLE && pd_held) VALID <= 1'b0;

            // The SR latches hold the strobe result until this edge
            if (state == S_RESOLVE) begin
                if (repeat_count == '0) first_response <= Q;
                else                    UNSTABLE       <= UNSTABLE | (Q ^ first_response);
            end

            if (repeating) repeat_count <= repeat_count + 4'd1;

            // Raw result, or the scrambler loaded with the raw response and its
            // complement, so its state is never zero
            if (finishing) begin
                if (scramble_steps == '0) begin
                    RESPONSE <= {16'd0, raw_response};
                    VALID    <= 1'b1;
                end else begin
                    scramble_state <= {raw_response, ~raw_response};
                    steps_left     <= scramble_steps;
                end
            end

            // Scrambler steps
            if (stepping) begin
                scramble_state <= scramble_next;
                steps_left     <= steps_left - 8'd1;
                if (steps_left == 8'd1) begin
                    RESPONSE <= scramble_next;
                    VALID    <= 1'b1;
                end
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Analog controls
    // ---------------------------------------------------------------------------

    logic       iso_reg, pre_b_reg, dis_reg, down_reg;
    logic [7:0] line_reg, line_next, line_settle, line_rise, line_fall, sel_reg;
    logic       reset_rise, release_rise, release_fall, sense_rise, sense_fall;
    logic       rail_reg;

    // Challenge applied in settle
    assign line_settle = (holding && START && legal(CHALLENGE)) ? CHALLENGE : challenge_reg;

    // Idle holds the last legal challenge so that no cell floats
    always_comb begin
        line_next = line_reg;
        if (next_state == S_DOWN || next_state == S_WAKE)
            line_next = '0;
        else if (start_go)
            line_next = command_challenge;
        else if (next_state == S_SETTLE)
            line_next = line_settle;
        else if (next_state != S_ENTRY)
            line_next = challenge_reg;
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            iso_reg      <= 1'b1;
            pre_b_reg    <= 1'b1;
            dis_reg      <= 1'b1;
            down_reg     <= 1'b1;
            line_reg     <= '0;
            line_rise    <= '0;
            sel_reg      <= '0;
            reset_rise   <= 1'b0;
            release_rise <= 1'b0;
            sense_rise   <= 1'b0;
        end else begin
            iso_reg      <= (next_state == S_DOWN || next_state == S_ENTRY || next_state == S_WAKE
                             || next_state == S_SETTLE);
            down_reg     <= next_state == S_DOWN;
            dis_reg      <= (next_state == S_DOWN || next_state == S_ENTRY || next_state == S_WAKE
                             || next_state == S_SETTLE || next_state == S_RESET
                             || next_state == S_RELEASE);
            pre_b_reg    <= !(next_state == S_IDLE || next_state == S_CAPTURE
                              || next_state == S_SCRAMBLE);
            reset_rise   <= next_state == S_RESET;
            release_rise <= next_state == S_RELEASE;
            sense_rise   <= (next_state == S_RESOLVE || next_state == S_READ);

            // First half of the coming cycle, RESET_LINES in reset
            line_reg  <= line_next;
            line_rise <= ((next_state == S_RESET) ? RESET_LINES : line_next) ^ line_fall;

            // The wordline is low through release, so the cell decides on its own
            // nodes, and rises again for the read in resolve.
            if (next_state == S_RESET || next_state == S_RESOLVE || next_state == S_READ)
                sel_reg <= 8'd1 << (start_go || read_go ? command_row : row_reg);
            else
                sel_reg <= '0;
        end
    end

    // Half-cycle events. At mid-reset the row rail falls and the challenge
    // reaches the cells while DIS clamps the bitlines. The wordline falls at the
    // start of release while DIS still clamps them, so the nodes float from a
    // level that no race between the two edges sets. At mid-release DIS falls,
    // the rail rises, so the cells decide, and the bitlines are precharged for
    // the read. The strobe fires at mid-cycle.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            release_fall <= 1'b0;
            sense_fall   <= 1'b0;
            rail_reg     <= 1'b0;
            line_fall    <= '0;
        end else begin
            release_fall <= release_rise;
            sense_fall   <= sense_rise;
            rail_reg     <= reset_rise;
            line_fall    <= line_reg ^ line_rise;
        end
    end

    // No clock edge may change more than one input of the gates behind a
    // control, because a race between two inputs can pulse the control after
    // synthesis. SEL and ISO come straight from flops, and so does RAIL,
    // because the rail driver of the selected row holds its state until RAIL
    // falls and a glitch would release the row early. SAE and DIS take one flop
    // of each edge. The two rising-edge flops of PRE_B never change at one
    // edge, since release is never next to idle, capture or scramble.
    //
    // Each challenge line is the XOR of a rising-edge and a falling-edge flop,
    // and each flop is loaded with its half's level XOR the other flop. A
    // multiplexer between RESET_LINES and the challenge would let a pull-up
    // line that rises at the reset edge pulse high ahead of its select.
    assign LINE  = line_rise ^ line_fall;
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
