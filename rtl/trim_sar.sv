// Trim sequencer

// Keep the timescale, because Icarus under d_cosim needs one
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       start,
    input  logic       sign,
    output logic       pulse,
    output logic [3:0] code,
    output logic       busy,
    output logic       done
);

    localparam logic [3:0] MID_SCALE = 4'b1000;

    // Release reset synchronously
    // Assertion stays asynchronous, so the outputs are defined while TCK is stopped.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the asynchronous inputs
    logic [1:0] test_sync;
    logic [1:0] start_sync;
    logic [1:0] sign_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_sync  <= 2'b00;
            start_sync <= 2'b00;
            sign_sync  <= 2'b00;
        end else begin
            test_sync  <= {test_sync[0], test};
            start_sync <= {start_sync[0], start};
            sign_sync  <= {sign_sync[0], sign};
        end

    logic test_mode;
    logic start_level;
    logic sign_level;

    assign test_mode   = test_sync[1];
    assign start_level = start_sync[1];
    assign sign_level  = sign_sync[1];

    // Detect a start request
    // Start is an asynchronous level. A search is launched by its synchronised
    // rising edge in test mode, and also on entry into test mode with start
    // already high, because the history flop is held low outside test mode.
    // A rising edge during a search restarts it at mid-scale, and start is
    // ignored outside test mode. Hold start high and low for at least two TCK
    // cycles each so that the synchroniser sees every change.
    logic start_last;
    logic launch;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)        start_last <= 1'b0;
        else if (!test_mode) start_last <= 1'b0;
        else                 start_last <= start_level;

    assign launch = test_mode && start_level && !start_last;

    // Run the search
    // Phase counts the six TCK cycles of a decision. TPULSE is high in phases
    // 0 and 1, SIGN enters the synchroniser at the edge into phase 2 and is
    // used at the edge into phase 4. A launch enters phase 2 with no bit under
    // trial, so mid-scale settles for four cycles before the first TPULSE and
    // a TPULSE cut short by a restart still has four low cycles after it.
    logic [2:0] phase;
    logic [1:0] trial;
    logic       settling;
    logic       pulse_reg;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code      <= MID_SCALE;
            busy      <= 1'b0;
            done      <= 1'b0;
            phase     <= 3'd0;
            trial     <= 2'd3;
            settling  <= 1'b0;
            pulse_reg <= 1'b0;
        end else if (!test_mode) begin
            code      <= MID_SCALE;
            busy      <= 1'b0;
            done      <= 1'b0;
            phase     <= 3'd0;
            trial     <= 2'd3;
            settling  <= 1'b0;
            pulse_reg <= 1'b0;
        end else if (launch) begin
            code      <= MID_SCALE;
            busy      <= 1'b1;
            done      <= 1'b0;
            phase     <= 3'd2;
            trial     <= 2'd3;
            settling  <= 1'b1;
            pulse_reg <= 1'b0;
        end else if (busy) begin
            phase     <= (phase == 3'd5) ? 3'd0 : phase + 3'd1;
            pulse_reg <= (phase == 3'd5) || (phase == 3'd0);

            // Decide the trial bit and set the next one
            // SIGN high means LO rose after HO, so the low-side delay is too long.
            if (phase == 3'd3) begin
                if (settling) begin
                    settling <= 1'b0;
                end else begin
                    code[trial] <= !sign_level;
                    if (trial == 2'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        code[trial - 2'd1] <= 1'b1;
                        trial              <= trial - 2'd1;
                    end
                end
            end
        end

    // Gate TPULSE with the raw test input
    // The synchronised test mode ends two cycles late, so the gate keeps
    // TPULSE low from the moment test falls. Hold test low for at least three
    // TCK cycles, because a shorter low can let a running TPULSE rise again.
    assign pulse = pulse_reg && test;

endmodule
