// Start-up sequencer, band search, trim table, lock detector and registers of the Strake PLL.
module strake_ctrl #(
    parameter string TRIM_FILE  = "rtl/trim_table.mem",
    parameter int    READ_DELAY = 8     // ref cycles from closing a window to reading its count
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       near,      // lock detector, phase error inside its window, asynchronous

    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       en,
    output logic       fast,
    output logic       hold,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [1:0] mode
);

    localparam int BIAS_WAIT   = 64;
    localparam int FAST_CYCLES = 32;
    localparam int BAND_SETTLE = 16;
    localparam int TRACK_GAP   = 2;
    localparam int WINDOW      = 64;
    localparam int KEEP_COUNT  = 61;
    localparam int LOCK_LOW    = 63;
    localparam int LOCK_HIGH   = 65;
    localparam int CAL_WINDOWS = 16;
    localparam int NEAR_CYCLES = 64;

    localparam logic [3:0] TRIM_RESET = 4'd8;

    localparam logic [2:0] ADDR_MODE    = 3'd0;
    localparam logic [2:0] ADDR_CONTROL = 3'd1;
    localparam logic [2:0] ADDR_MANUAL  = 3'd2;
    localparam logic [2:0] ADDR_STATUS  = 3'd3;
    localparam logic [2:0] ADDR_CODES   = 3'd4;
    localparam logic [2:0] ADDR_COUNT   = 3'd5;

    typedef enum logic [1:0] {OFF, BIAS, SEARCH, TRACK} phase_t;
    typedef enum logic [1:0] {GAP, OPEN, READ} slot_t;

    // RESET SYNCHRONISER
    logic reset_n;

    strake_sync #(.WIDTH(1)) reset_sync (
        .clk    (ref_clk),
        .reset_n(rst_n),
        .d      (1'b1),
        .q      (reset_n)
    );

    // TRIM TABLE
    logic [3:0] trim_table [0:31];

    initial $readmemh(TRIM_FILE, trim_table);

    // COUNT WINDOW
    // clear is a flop set by reset and dropped one ref cycle before gate rises, so the fb-domain flops
    // always leave the clear with zero at their inputs.
    logic       count_clear;
    logic       gate;
    logic [7:0] count_gray;
    logic [7:0] count_gray_sync;
    logic [7:0] count;

    strake_fb_counter fb_counter (
        .fb        (fb),
        .clear     (count_clear),
        .gate      (gate),
        .count_gray(count_gray)
    );

    strake_sync #(.WIDTH(8)) count_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .d      (count_gray),
        .q      (count_gray_sync)
    );

    always_comb begin
        count = '0;
        for (int i = 0; i < 8; i++) count = count ^ (count_gray_sync >> i);
    end

    // LOCK DETECTOR INPUT
    logic near_synced;

    strake_sync #(.WIDTH(1)) near_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .d      (near),
        .q      (near_synced)
    );

    // STATE
    phase_t     phase;
    slot_t      slot;
    logic [6:0] timer;
    logic [1:0] step;
    logic [2:0] search_band;
    logic [3:0] table_trim;
    logic [1:0] next_mode;
    logic       start_pending;
    logic       override;
    logic [2:0] manual_band;
    logic [3:0] manual_trim;
    logic [7:0] last_count;
    logic       lock;
    logic       lock_seen;          // lock at the previous edge
    logic       loss_of_lock;
    logic       cal_done;
    logic       cal_fail;
    logic       good_window;        // the last tracking window counted 64 +- 1
    logic [6:0] near_run;           // successive cycles with near_synced high, saturating
    logic [4:0] windows;            // windows read without lock since hold was released or lock was lost

    // REGISTER WRITES
    logic       write_mode;
    logic       write_control;
    logic       write_restart;
    logic       waiting;
    logic       start;
    logic [1:0] start_mode;

    assign write_mode    = we && addr == ADDR_MODE && wdata[1:0] != 2'd3;
    assign write_control = we && addr == ADDR_CONTROL;
    assign write_restart = write_control && wdata[0];
    assign waiting       = phase == OFF || phase == BIAS;

    // A mode write or restart met during the bias wait is kept until the wait is over, then starts the
    // sequence again, because the bias is still settling and would spoil the first band decision.
    assign start      = waiting ? phase == BIAS && timer == 7'(BIAS_WAIT - 1) &&
                                  (start_pending || write_mode || write_restart)
                                : write_mode || write_restart;
    assign start_mode = write_mode ? wdata[1:0] : next_mode;

    // WINDOW RESULT
    logic       slot_done;
    logic       read_done;
    logic       keep;
    logic       in_range;
    logic [2:0] decided_band;

    always_comb begin
        case (slot)
            GAP:     slot_done = phase == SEARCH ? timer == 7'(BAND_SETTLE - 1) : timer == 7'(TRACK_GAP - 1);
            OPEN:    slot_done = timer == 7'(WINDOW - 1);
            default: slot_done = timer == 7'(READ_DELAY - 1);
        endcase
    end

    assign read_done = slot == READ && slot_done;
    assign keep      = count >= 8'(KEEP_COUNT);
    assign in_range  = count >= 8'(LOCK_LOW) && count <= 8'(LOCK_HIGH);

    always_comb begin
        decided_band       = search_band;
        decided_band[step] = keep;
    end

    // LOCK
    // lock is not a flop, so that it falls at the same edge as near_synced, two edges after the detector's verdict.
    assign lock = phase == TRACK && good_window && near_run == 7'(NEAR_CYCLES) && near_synced;

    // SEQUENCER
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= OFF;
            slot         <= GAP;
            timer        <= '0;
            step         <= 2'd2;
            en           <= 1'b0;
            fast         <= 1'b0;
            hold         <= 1'b1;
            search_band  <= '0;
            table_trim   <= TRIM_RESET;
            count_clear  <= 1'b1;
            gate         <= 1'b0;
            last_count   <= '0;
            lock_seen    <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            good_window  <= 1'b0;
            near_run     <= '0;
            windows      <= '0;
        end else if (start || phase == OFF) begin
            // en only ever rises here, and always together with fast.
            phase        <= BIAS;
            slot         <= GAP;
            timer        <= '0;
            step         <= 2'd2;
            en           <= 1'b1;
            fast         <= 1'b1;
            hold         <= 1'b1;
            search_band  <= '0;
            table_trim   <= TRIM_RESET;
            count_clear  <= 1'b1;
            gate         <= 1'b0;
            last_count   <= '0;
            lock_seen    <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            good_window  <= 1'b0;
            near_run     <= '0;
            windows      <= '0;
        end else begin
            timer     <= timer + 7'd1;
            lock_seen <= lock;

            if (we && addr == ADDR_STATUS && wdata[1]) loss_of_lock <= 1'b0;
            if (lock_seen && !lock) loss_of_lock <= 1'b1;

            if (phase != TRACK || !near_synced) near_run <= '0;
            else if (near_run != 7'(NEAR_CYCLES)) near_run <= near_run + 7'd1;

            case (phase)
                BIAS: begin
                    if (timer == 7'(FAST_CYCLES - 1)) fast <= 1'b0;
                    if (timer == 7'(BIAS_WAIT - 1)) begin
                        timer <= '0;
                        if (override) begin
                            phase    <= TRACK;
                            hold     <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            phase          <= SEARCH;
                            search_band[2] <= 1'b1;
                        end
                    end
                end

                SEARCH, TRACK: begin
                    if (slot_done) timer <= '0;

                    case (slot)
                        GAP: begin
                            if (timer == 7'(phase == SEARCH ? BAND_SETTLE - 2 : TRACK_GAP - 2)) count_clear <= 1'b0;
                            if (slot_done) begin
                                slot <= OPEN;
                                gate <= 1'b1;
                            end
                        end
                        OPEN: begin
                            if (slot_done) begin
                                slot <= READ;
                                gate <= 1'b0;
                            end
                        end
                        default: begin
                            if (slot_done) begin
                                slot        <= GAP;
                                count_clear <= 1'b1;
                                last_count  <= count;
                            end
                        end
                    endcase

                    if (phase == SEARCH && override) begin
                        phase       <= TRACK;
                        slot        <= GAP;
                        timer       <= '0;
                        gate        <= 1'b0;
                        count_clear <= 1'b1;
                        hold        <= 1'b0;
                        cal_done    <= 1'b1;
                    end else if (phase == SEARCH && read_done) begin
                        search_band <= decided_band;
                        if (step == 2'd0) begin
                            phase      <= TRACK;
                            hold       <= 1'b0;
                            cal_done   <= 1'b1;
                            table_trim <= trim_table[{mode, decided_band}];
                        end else begin
                            step                    <= step - 2'd1;
                            search_band[step - 2'd1] <= 1'b1;
                        end
                    end else if (phase == TRACK && read_done) begin
                        good_window <= in_range;
                        if (!lock && windows != 5'(CAL_WINDOWS)) windows <= windows + 5'd1;
                        if (!lock && windows == 5'(CAL_WINDOWS - 1)) cal_fail <= 1'b1;
                    end

                    if (lock) windows <= '0;
                end

                default: ;
            endcase
        end
    end

    // REGISTERS
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            mode          <= '0;
            next_mode     <= '0;
            start_pending <= 1'b0;
            override      <= 1'b0;
            manual_band   <= '0;
            manual_trim   <= TRIM_RESET;
        end else begin
            if (start) begin
                mode          <= start_mode;
                next_mode     <= start_mode;
                start_pending <= 1'b0;
            end else if (waiting) begin
                if (write_mode) next_mode <= wdata[1:0];
                if (write_mode || write_restart) start_pending <= 1'b1;
            end

            if (write_control) override <= wdata[1];
            if (we && addr == ADDR_MANUAL) begin
                manual_band <= wdata[2:0];
                manual_trim <= wdata[7:4];
            end
        end
    end

    // OUTPUT CODES
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            band <= '0;
            trim <= TRIM_RESET;
        end else begin
            band <= override ? manual_band : search_band;
            trim <= override ? manual_trim : table_trim;
        end
    end

    // READ BACK
    always_comb begin
        case (addr)
            ADDR_MODE:    rdata = {6'd0, mode};
            ADDR_CONTROL: rdata = {6'd0, override, 1'b0};
            ADDR_MANUAL:  rdata = {manual_trim, 1'b0, manual_band};
            ADDR_STATUS:  rdata = {4'd0, cal_fail, cal_done, loss_of_lock, lock};
            ADDR_CODES:   rdata = {trim, 1'b0, band};
            ADDR_COUNT:   rdata = last_count;
            default:      rdata = '0;
        endcase
    end

endmodule
