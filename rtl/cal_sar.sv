// Successive-approximation controller for the replica calibration of batten-ladder.

// The replica needs about 14 cycles to recover from the previous trial's step to a tenth of an LSB,
// so a trial is 20 cycles and not 16. The start-up is shortened to keep done inside 150 us.
module cal_sar #(
    parameter int STARTUP_CYCLES = 16,
    parameter int TRIAL_CYCLES = 20,  // memories sample in all but the last six cycles
    parameter int FAST_TAIL = 4,      // bypass kept after the last decision
    parameter int DONE_DELAY = 2      // cycles from fast off to done
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       decision,
    input  logic       sample,     // DC restoration request, asynchronous
    output logic [5:0] code,
    output logic       done,
    output logic       cal_limit,
    output logic       cal_hold,
    output logic       cal_step,
    output logic       cal_strobe,
    output logic       cal_fast,
    output logic       cal_start,  // core pre-bias, high until the first trial
    output logic       cal_restore // DC restoration samples
);

    // The step starts one cycle after the memories open and the strobe follows four cycles later.
    localparam int OPEN_CYCLE = TRIAL_CYCLES - 6;
    localparam int STEP_CYCLE = TRIAL_CYCLES - 5;
    localparam int STROBE_CYCLE = TRIAL_CYCLES - 1;

    typedef enum logic [2:0] {
        STARTUP,
        TRIAL,
        TAIL,
        SETTLE,
        HOLD
    } state_t;

    state_t     state;
    logic [7:0] count;             // also times the restoration window in hold
    logic [5:0] trial_bit;
    logic [1:0] reset_sync;
    logic [2:0] recal_sync;
    logic [2:0] sample_sync;
    logic       request;
    logic       reset_int_n;
    logic       restart;

    // RESET SYNCHRONISER
    // Asserted at once, released on the second clock edge after rst_n rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_int_n = reset_sync[1];

    // RECAL SYNCHRONISER AND EDGE
    always_ff @(posedge clk or negedge reset_int_n) begin
        if (!reset_int_n) recal_sync <= 3'b000;
        else              recal_sync <= {recal_sync[1:0], recal};
    end

    assign restart = recal_sync[1] && !recal_sync[2];

    // SAMPLE REQUEST SYNCHRONISER AND EDGE
    always_ff @(posedge clk or negedge reset_int_n) begin
        if (!reset_int_n) sample_sync <= 3'b000;
        else              sample_sync <= {sample_sync[1:0], sample};
    end

    assign request = sample_sync[1] && !sample_sync[2];

    // START VALUES
    // Shared by the asynchronous reset and the recal restart, so it assigns constants only.
    task automatic load_start();
        state      <= STARTUP;
        count      <= '0;
        trial_bit  <= 6'b100000;
        code       <= 6'b100000;
        done       <= 1'b0;
        cal_limit  <= 1'b0;
        cal_hold   <= 1'b1;
        cal_step   <= 1'b0;
        cal_strobe <= 1'b0;
        cal_fast   <= 1'b1;
        cal_start  <= 1'b1;
        cal_restore <= 1'b1;
    endtask

    // SEQUENCER
    always_ff @(posedge clk or negedge reset_int_n) begin
        if (!reset_int_n) begin
            load_start();
        end else if (restart) begin
            load_start();
        end else begin
            case (state)
                STARTUP: begin
                    if (count == STARTUP_CYCLES - 1) begin
                        state     <= TRIAL;
                        count     <= '0;
                        cal_start <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                TRIAL: begin
                    if (count == OPEN_CYCLE - 1)   cal_hold   <= 1'b0;
                    if (count == STEP_CYCLE - 1)   cal_step   <= 1'b1;
                    if (count == STROBE_CYCLE - 1) cal_strobe <= 1'b1;

                    if (count == TRIAL_CYCLES - 1) begin
                        cal_step   <= 1'b0;
                        cal_strobe <= 1'b0;
                        cal_hold   <= 1'b1;
                        count      <= '0;
                        trial_bit  <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            code  <= decision ? code : (code & ~trial_bit);
                            state <= TAIL;
                        end else begin
                            code <= (decision ? code : (code & ~trial_bit)) | (trial_bit >> 1);
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // nbias follows the final code through the bypass before it is released
                TAIL: begin
                    if (count == FAST_TAIL - 1) begin
                        cal_fast <= 1'b0;
                        state    <= SETTLE;
                        count    <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == DONE_DELAY - 1) begin
                        done      <= 1'b1;
                        cal_limit <= (code == 6'd0) || (code == 6'd63);
                        state     <= HOLD;
                        count     <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The restoration's loop follows every trial code through nbias and is slowest at
                // zero DC, so its window stays open 256 cycles past done. A request restarts it.
                HOLD: begin
                    if (request) begin
                        cal_restore <= 1'b1;
                        count       <= '0;
                    end else if (cal_restore) begin
                        if (count == 8'd255) cal_restore <= 1'b0;
                        else                 count <= count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
