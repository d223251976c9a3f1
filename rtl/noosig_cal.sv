// Power-up trim sequencer for the rectifier op-amp (A2) and the comparator.
// After reset we run a 6-bit successive approximation on A2 and then on the
// comparator, one bit per trial from the MSB down, with the half cell on during
// the trials, and clear the trial bit when the block's sign is 1 at its end.
// A blanking time follows both searches, and then ready rises and LOS is released.
// RST_N asserts the reset at once, and a two-flop synchroniser releases it on a clock
// edge, so every flop leaves reset on the same edge.

module noosig_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rect_sign,
    input  logic       comp_sign,
    output logic [5:0] rect_code,
    output logic       rect_half,
    output logic       rect_cal,
    output logic [5:0] comp_code,
    output logic       comp_half,
    output logic       comp_cal,
    output logic       los,
    output logic       ready,
    output logic       cal_fault
);

    localparam logic [7:0] RectTrialLast = 8'd63;
    localparam logic [7:0] CompTrialLast = 8'd31;
    localparam logic [7:0] BlankLast     = 8'd127;
    localparam logic [5:0] MidScale      = 6'd32;

    typedef enum logic [2:0] {
        START,
        RECT_SEARCH,
        COMP_SEARCH,
        BLANK,
        DONE
    } phase_t;

    phase_t     phase;
    logic [7:0] timer;
    logic [5:0] trial_bit;
    logic [1:0] rect_sync;
    logic [1:0] comp_sync;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sign synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rect_sync <= 2'b00;
            comp_sync <= 2'b00;
        end else begin
            rect_sync <= {rect_sync[0], rect_sign};
            comp_sync <= {comp_sync[0], comp_sign};
        end
    end

    // Trial decisions
    logic       trial_end;
    logic       last_bit;
    logic [5:0] rect_next;
    logic [5:0] comp_next;

    assign trial_end = (timer == 8'd0);
    assign last_bit  = trial_bit[0];
    assign rect_next = (rect_sync[1] ? (rect_code & ~trial_bit) : rect_code) | (trial_bit >> 1);
    assign comp_next = (comp_sync[1] ? (comp_code & ~trial_bit) : comp_code) | (trial_bit >> 1);

    // Sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= START;
            timer     <= 8'd0;
            trial_bit <= 6'b100000;
            rect_code <= MidScale;
            rect_half <= 1'b0;
            rect_cal  <= 1'b0;
            comp_code <= MidScale;
            comp_half <= 1'b0;
            comp_cal  <= 1'b0;
            ready     <= 1'b0;
            cal_fault <= 1'b0;
        end else begin
            case (phase)
                START: begin
                    phase     <= RECT_SEARCH;
                    timer     <= RectTrialLast;
                    trial_bit <= 6'b100000;
                    rect_code <= 6'b100000;
                    rect_half <= 1'b1;
                    rect_cal  <= 1'b1;
                end

                RECT_SEARCH: begin
                    if (trial_end) begin
                        rect_code <= rect_next;
                        if (last_bit) begin
                            phase     <= COMP_SEARCH;
                            timer     <= CompTrialLast;
                            trial_bit <= 6'b100000;
                            rect_half <= 1'b0;
                            rect_cal  <= 1'b0;
                            comp_code <= 6'b100000;
                            comp_half <= 1'b1;
                            comp_cal  <= 1'b1;
                            if (rect_next == 6'd0 || rect_next == 6'd63)
                                cal_fault <= 1'b1;
                        end else begin
                            timer     <= RectTrialLast;
                            trial_bit <= trial_bit >> 1;
                        end
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                COMP_SEARCH: begin
                    if (trial_end) begin
                        comp_code <= comp_next;
                        if (last_bit) begin
                            phase     <= BLANK;
                            timer     <= BlankLast;
                            comp_half <= 1'b0;
                            comp_cal  <= 1'b0;
                            if (comp_next == 6'd0 || comp_next == 6'd63)
                                cal_fault <= 1'b1;
                        end else begin
                            timer     <= CompTrialLast;
                            trial_bit <= trial_bit >> 1;
                        end
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                BLANK: begin
                    if (trial_end) begin
                        phase <= DONE;
                        ready <= 1'b1;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // LOS must follow the comparator without a clock once ready is high. A trim that ended at
    // a code limit may have left the detector unusable (a missing bias current does this), so
    // LOS then stays high rather than report a tone that cannot be trusted.
    assign los = !(ready && !cal_fault && comp_sign);

endmodule
