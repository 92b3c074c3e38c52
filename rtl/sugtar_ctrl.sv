// =============================================================================
// sugtar_ctrl.sv : SAR sequencing, redundancy correction and calibration
// =============================================================================

`timescale 1ns / 1ps

module sugtar_ctrl #(
    parameter int CAL_AVG     = 8,
    parameter int WAKE_CLOCKS = 5
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CAL,
    input  logic       CMP,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       BUSY,
    output logic       CAL_ERR,
    output logic       TRK,
    output logic       CALS,
    output logic       PD,
    output logic       CMPEN,
    output logic [2:0] THR,
    output logic [8:0] DUP,
    output logic [8:0] DDN
);

    // ---- Constants ------------------------------------------------------------

    localparam int AVG_SHIFT = $clog2(CAL_AVG);
    localparam int SUM_WIDTH = 14 + AVG_SHIFT;

    localparam logic [2:0] THR_LOW  = 3'b000;
    localparam logic [2:0] THR_MID  = 3'b100;
    localparam logic [2:0] THR_HIGH = 3'b111;

    // Quarter-LSB offsets; CAL_ERR bound is 112 LSB.
    localparam logic signed [13:0] CAL_ERR_LIMIT = 14'sd448;

    localparam int PHASE_TRACK_END = 3;
    localparam int PHASE_COARSE2   = 4;
    localparam int PHASE_FINE1     = 5;
    localparam int PHASE_FINE8     = 12;
    localparam int PHASE_RESULT    = 14;
    localparam int PHASE_DONE      = 15;

    typedef enum logic [1:0] {
        OFF,
        WAKE,
        CONVERT
    } state_t;

    // ---- Synchronisers --------------------------------------------------------

    logic [1:0] en_sync, cal_sync;
    logic       cal_seen;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_sync  <= '0;
            cal_sync <= '0;
            cal_seen <= 1'b0;
        end else begin
            en_sync  <= {en_sync[0], EN};
            cal_sync <= {cal_sync[0], CAL};
            cal_seen <= cal_sync[1];
        end
    end

    wire enabled  = en_sync[1];
    wire cal_edge = cal_sync[1] & ~cal_seen;

    // ---- Sequencer state ------------------------------------------------------

    state_t      state;
    logic [3:0]  phase;
    logic [2:0]  wake_count;
    logic        cal_request;
    logic        calibrating;
    logic [1:0]  cal_threshold;   // 0: -1/4, 1: 0, 2: +1/4
    logic [AVG_SHIFT:0] cal_count;
    logic signed [SUM_WIDTH-1:0] cal_sum;
    logic signed [13:0] offset [3];

    logic        s1, s2;
    logic [8:0]  fine;            // F1..F9, F1 in bit 8
    logic [1:0]  kept;            // threshold index of this conversion

    // ---- Raw code and correction ----------------------------------------------

    // Twice the raw code: 1024 + 2T + 256 s2 + 2 sum(s_k w_k) + d9.
    logic signed [13:0] raw2;
    always_comb begin
        raw2 = 14'sd1024;
        case (kept)
            2'd0:    raw2 = raw2 - 14'sd512;
            2'd2:    raw2 = raw2 + 14'sd512;
            default: ;
        endcase
        raw2 = s2 ? raw2 + 14'sd256 : raw2 - 14'sd256;
        for (int k = 0; k < 8; k++)
            raw2 = fine[8-k] ? raw2 + (14'sd256 >>> k) : raw2 - (14'sd256 >>> k);
        raw2 = fine[0] ? raw2 + 14'sd1 : raw2 - 14'sd1;
    end

    logic signed [15:0] corrected4;
    logic signed [13:0] corrected;
    logic [9:0]         code_next;
    always_comb begin
        corrected4 = 16'(2 * raw2) - 16'(offset[kept]);
        corrected  = 14'(corrected4 >>> 2);
        if (corrected < 0)
            code_next = '0;
        else if (corrected > 14'sd1023)
            code_next = 10'd1023;
        else
            code_next = corrected[9:0];
    end

    // Mean raw minus 512 in quarter LSB, rounded.
    logic signed [SUM_WIDTH-1:0] sum_next;
    logic signed [SUM_WIDTH+1:0] mean4;
    always_comb begin
        sum_next = cal_sum + SUM_WIDTH'(raw2);
        mean4    = ((2 * (SUM_WIDTH+2)'(sum_next)) + (CAL_AVG / 2)) >>> AVG_SHIFT;
    end

    function automatic logic [13:0] magnitude(input logic signed [13:0] value);
        return value < 0 ? -value : value;
    endfunction

    // ---- Sequencer --------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state         <= OFF;
            phase         <= '0;
            wake_count    <= '0;
            cal_request   <= 1'b0;
            calibrating   <= 1'b0;
            cal_threshold <= '0;
            cal_count     <= '0;
            cal_sum       <= '0;
            offset[0]     <= '0;
            offset[1]     <= '0;
            offset[2]     <= '0;
            CAL_ERR       <= 1'b0;
            s1            <= 1'b0;
            s2            <= 1'b0;
            fine          <= '0;
            kept          <= 2'd1;
            CODE          <= '0;
            DONE          <= 1'b0;
            TRK           <= 1'b0;
            CALS          <= 1'b0;
            PD            <= 1'b1;
            CMPEN         <= 1'b0;
            THR           <= THR_MID;
            DUP           <= '0;
            DDN           <= '0;
        end else begin
            DONE <= 1'b0;
            if (cal_edge)
                cal_request <= 1'b1;

            if (!enabled) begin
                // EN low aborts a conversion or a calibration. A calibration
                // that EN cuts short keeps the offsets of the thresholds that
                // it finished and the old offsets of the others, leaves
                // CAL_ERR unchanged and drops the request, so CAL must be
                // raised again. Dropping it lets short bursts still return
                // codes.
                state       <= OFF;
                phase       <= '0;
                calibrating <= 1'b0;
                TRK         <= 1'b0;
                CALS        <= 1'b0;
                PD          <= 1'b1;
                CMPEN       <= 1'b0;
                THR         <= THR_MID;
                DUP         <= '0;
                DDN         <= '0;
            end else begin
                case (state)
                    OFF: begin
                        state      <= WAKE;
                        PD         <= 1'b0;
                        wake_count <= 3'(WAKE_CLOCKS - 1);
                    end

                    WAKE: begin
                        if (wake_count == 0) begin
                            state <= CONVERT;
                            phase <= '0;
                            TRK   <= 1'b1;
                            if (cal_request) begin
                                cal_request   <= cal_edge;
                                calibrating   <= 1'b1;
                                cal_threshold <= 2'd0;
                                cal_count     <= '0;
                                cal_sum       <= '0;
                            end
                        end else begin
                            // One idle track and one comparator clock, six clocks
                            // ahead of the first conversion's, as in every later
                            // conversion. Without them the first conversion after
                            // a long power-down meets a risen comparator tail, an
                            // unrefreshed VRL and fully charged boot capacitors,
                            // and its threshold moves by about 1 LSB.
                            wake_count <= wake_count - 1'b1;
                            TRK        <= wake_count == 3'(WAKE_CLOCKS - 1);
                            CMPEN      <= wake_count == 3'(WAKE_CLOCKS - 2);
                        end
                    end

                    CONVERT: begin
                        phase <= phase + 1'b1;

                        case (int'(phase))
                            PHASE_TRACK_END - 1: begin
                                TRK   <= 1'b0;
                                CALS  <= calibrating;
                                CMPEN <= 1'b1;
                            end

                            PHASE_COARSE2 - 1: begin
                                CALS <= 1'b0;
                                if (calibrating) begin
                                    kept <= cal_threshold;
                                    s1   <= cal_threshold == 2'd2;
                                    THR  <= cal_threshold == 2'd0 ? THR_LOW
                                          : cal_threshold == 2'd2 ? THR_HIGH : THR_MID;
                                end else begin
                                    kept <= CMP ? 2'd2 : 2'd0;
                                    s1   <= CMP;
                                    THR  <= CMP ? THR_HIGH : THR_LOW;
                                end
                            end

                            PHASE_FINE1 - 1: begin
                                // Calibration keeps zero input inside the fine window.
                                if (calibrating) begin
                                    s2     <= kept != 2'd2;
                                    DDN[8] <= kept != 2'd2;
                                    DUP[8] <= kept == 2'd2;
                                end else begin
                                    s2     <= CMP;
                                    DDN[8] <= CMP;
                                    DUP[8] <= ~CMP;
                                end
                            end

                            PHASE_RESULT - 1: begin
                                fine[0] <= CMP;
                                CMPEN   <= 1'b0;
                            end

                            PHASE_RESULT: begin
                                if (!calibrating) begin
                                    CODE <= code_next;
                                    DONE <= 1'b1;
                                end else begin
                                    cal_sum   <= sum_next;
                                    cal_count <= cal_count + 1'b1;
                                    if (cal_count == (AVG_SHIFT+1)'(CAL_AVG - 1)) begin
                                        offset[cal_threshold] <= 14'(mean4 - 2048);
                                        cal_count     <= '0;
                                        cal_sum       <= '0;
                                        cal_threshold <= cal_threshold + 1'b1;
                                    end
                                end
                            end

                            PHASE_DONE: begin
                                phase <= '0;
                                TRK   <= 1'b1;
                                THR   <= THR_MID;
                                DUP   <= '0;
                                DDN   <= '0;
                                if (calibrating && cal_threshold == 2'd3) begin
                                    calibrating <= 1'b0;
                                    CAL_ERR     <= magnitude(offset[1] - offset[0]) > CAL_ERR_LIMIT
                                                || magnitude(offset[1] - offset[2]) > CAL_ERR_LIMIT;
                                end
                                if (cal_request && !(calibrating && cal_threshold != 2'd3)) begin
                                    cal_request   <= cal_edge;
                                    calibrating   <= 1'b1;
                                    cal_threshold <= 2'd0;
                                    cal_count     <= '0;
                                    cal_sum       <= '0;
                                end
                            end

                            default: begin
                                // Fine decisions F1..F8 each move the next DAC bit.
                                if (int'(phase) >= PHASE_FINE1 && int'(phase) <= PHASE_FINE8) begin
                                    fine[PHASE_FINE8 + 1 - int'(phase)] <= CMP;
                                    DDN[PHASE_FINE8 - int'(phase)]      <= CMP;
                                    DUP[PHASE_FINE8 - int'(phase)]      <= ~CMP;
                                end
                            end
                        endcase
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    assign BUSY = calibrating;

endmodule
