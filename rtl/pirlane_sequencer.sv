// Start-up sequencer, band search and lock detector

`timescale 1ns/1ps

module pirlane_sequencer #(
    parameter int COUNT_BITS    = 9,
    parameter int BIAS_CYCLES   = 150,
    parameter int SETTLE_CYCLES = 4,
    parameter int WINDOW_CYCLES = 64,
    parameter int LATE_QUIET    = 64,
    parameter int LATE_RUN      = 4,
    parameter int LOCK_WINDOWS  = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [COUNT_BITS-1:0] count_gray,
    input  logic                  late,
    input  logic                  ref_lost,
    input  logic                  mode,
    input  logic                  relock,
    input  logic                  manual_enable,
    input  logic [2:0]            manual_band,
    output logic                  park,
    output logic                  fast,
    output logic                  div5,
    output logic [2:0]            band,
    output logic                  lock,
    output logic                  lost_lock,
    output logic                  ref_lost_ack,
    output logic                  cal_fail,
    output logic                  retry,
    output logic [2:0]            state_code,
    output logic [7:0]            last_count,
    output logic [63:0]           band_counts
);

    typedef enum logic [2:0] {
        BIAS    = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3,
        LOST    = 3'd4,
        FAIL    = 3'd5,
        REFLOST = 3'd6,
        PARKED  = 3'd7
    } state_t;

    localparam int TICK_BITS  = $clog2(BIAS_CYCLES + WINDOW_CYCLES + 1);
    localparam int QUIET_BITS = $clog2(LATE_QUIET + 1);
    localparam int RUN_BITS   = $clog2(LATE_RUN + 1);
    localparam int WIN_BITS   = $clog2(LOCK_WINDOWS);
    localparam logic [7:0] TARGET = 8'(WINDOW_CYCLES);

    typedef enum logic [2:0] {
        TRIAL2   = 3'd0,
        TRIAL1   = 3'd1,
        TRIAL0   = 3'd2,
        END_BAND = 3'd3,
        DECIDE   = 3'd4
    } step_t;

    state_t                state;
    step_t                 step;
    logic [TICK_BITS-1:0]  tick;
    logic                  measuring;
    logic [2:0]            code;
    logic [2:0]            trial;
    logic [2:0]            kept;
    logic [2:0]            choice;
    logic [WIN_BITS-1:0]   windows;
    logic [QUIET_BITS-1:0] quiet;
    logic [RUN_BITS-1:0]   late_run;
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sample;
    logic [COUNT_BITS-1:0] fb_count;
    logic [COUNT_BITS-1:0] window_start;
    logic [COUNT_BITS-1:0] window_diff;
    logic [7:0]            count;
    logic [7:0]            counts [8];
    logic                  late_sync;
    logic                  mode_change;
    logic                  window_end;
    logic                  locked_now;
    logic                  settled_now;
    logic [2:0]            upper;
    logic [7:0]            above;
    logic [7:0]            below;

    // Sample the feedback count on the falling edge of refclk, half a period away from
    // the feedback edges once the loop is in lock, so a locked window counts exactly 64.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta   <= '0;
            gray_sample <= '0;
        end else begin
            gray_meta   <= count_gray;
            gray_sample <= gray_meta;
        end
    end

    // convert Gray to binary
    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign fb_count[i] = ^gray_sample[COUNT_BITS-1:i];
    end

    // saturate the window count at 8 bits
    assign window_diff = fb_count - window_start;
    assign count = (window_diff > COUNT_BITS'(255)) ? 8'd255 : window_diff[7:0];

    pirlane_sync #(.WIDTH(1)) sync_late (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (late),
        .q    (late_sync)
    );

    // late history
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet    <= '0;
            late_run <= '0;
        end else if (late_sync) begin
            quiet <= '0;
            if (late_run != RUN_BITS'(LATE_RUN))
                late_run <= late_run + 1'b1;
        end else begin
            late_run <= '0;
            if (quiet != QUIET_BITS'(LATE_QUIET))
                quiet <= quiet + 1'b1;
        end
    end

    // The count that opens a window was sampled a cycle and a half before it is read, so the
    // window opens SETTLE_CYCLES + 2 cycles after the band's last change to settle for
    // SETTLE_CYCLES counted from the sample.
    assign window_end  = measuring && tick == TICK_BITS'(WINDOW_CYCLES - 1);
    assign settled_now = state == SEARCH && !measuring && tick == TICK_BITS'(SETTLE_CYCLES + 1);
    assign locked_now  = count == TARGET && quiet == QUIET_BITS'(LATE_QUIET);
    assign mode_change = mode != div5;

    // finished search: the bracket is code and the slower band above it
    assign kept  = (count >= TARGET) ? trial : code;
    assign upper = code + 3'd1;
    assign above = counts[code] - TARGET;
    assign below = TARGET - counts[upper];

    // take the bracketing band nearer the target
    always_comb begin
        if (code == 3'd7 || counts[code] < TARGET)
            choice = code;
        else
            choice = (below < above) ? upper : code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= BIAS;
            tick          <= '0;
            measuring     <= 1'b0;
            step          <= TRIAL2;
            code          <= 3'd0;
            trial         <= 3'd4;
            windows       <= '0;
            window_start  <= '0;
            park          <= 1'b1;
            fast          <= 1'b1;
            div5          <= 1'b1;
            // Reset to band 7, which from any band only sets bits, because an asynchronous
            // reset cannot sequence the bits. The first edge after the release then clears
            // bits 1:0 to reach the first trial, band 4.
            band          <= 3'd7;
            lock          <= 1'b0;
            lost_lock     <= 1'b0;
            cal_fail      <= 1'b0;
            retry         <= 1'b0;
            ref_lost_ack  <= 1'b0;
            last_count    <= '0;
            for (int b = 0; b < 8; b++)
                counts[b] <= '0;
        end else begin
            lost_lock    <= 1'b0;
            ref_lost_ack <= ref_lost;

            // A band change is make-before-break. Each new trial drives the OR of the old
            // and new codes for a cycle, and the new code follows here, so the ring never
            // passes through a faster band while the three bits switch.
            if (band != trial)
                band <= trial;

            // run the settle and window timer, the settle from the band's last change
            if (settled_now || window_end) begin
                tick         <= '0;
                measuring    <= 1'b1;
                window_start <= fb_count;
            end else if (state == SEARCH && !measuring && band != trial) begin
                tick <= '0;
            end else begin
                tick <= tick + 1'b1;
            end
            if (window_end)
                last_count <= count;

            if (ref_lost && state != BIAS) begin
                // hold parked until the watchdog sees the reference again
                state    <= REFLOST;
                park     <= 1'b1;
                lock     <= 1'b0;
                cal_fail <= 1'b0;
                retry    <= 1'b0;
            end else if (state != BIAS && state != REFLOST && state != PARKED
                         && (mode_change || relock)) begin
                // park first, div5 moves on the next cycle
                state    <= PARKED;
                park     <= 1'b1;
                lock     <= 1'b0;
                cal_fail <= 1'b0;
                retry    <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        div5 <= mode;
                        if (tick == TICK_BITS'(BIAS_CYCLES - 1)) begin
                            fast  <= 1'b0;
                            state <= PARKED;
                        end
                    end

                    PARKED, REFLOST: begin
                        div5      <= mode;
                        tick      <= '0;
                        measuring <= 1'b0;
                        if (manual_enable) begin
                            trial        <= manual_band;
                            band         <= band | manual_band;
                            park         <= 1'b0;
                            windows      <= '0;
                            measuring    <= 1'b1;
                            window_start <= fb_count;
                            state        <= ACQUIRE;
                        end else begin
                            code  <= 3'd0;
                            trial <= 3'd4;
                            band  <= band | 3'd4;
                            step  <= TRIAL2;
                            state <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (step == DECIDE) begin
                            trial        <= choice;
                            band         <= band | choice;
                            park         <= 1'b0;
                            windows      <= '0;
                            tick         <= '0;
                            measuring    <= 1'b1;
                            window_start <= fb_count;
                            state        <= ACQUIRE;
                        end else if (window_end) begin
                            counts[trial] <= count;
                            measuring     <= 1'b0;
                            tick          <= '0;
                            case (step)
                                TRIAL2: begin
                                    code  <= kept;
                                    trial <= kept | 3'd2;
                                    band  <= band | kept | 3'd2;
                                    step  <= TRIAL1;
                                end
                                TRIAL1: begin
                                    code  <= kept;
                                    trial <= kept | 3'd1;
                                    band  <= band | kept | 3'd1;
                                    step  <= TRIAL0;
                                end
                                TRIAL0: begin
                                    // Count band 0 in a fourth step, since no trial counted
                                    // it. Any other end keeps the last trial's band until the
                                    // choice.
                                    code <= kept;
                                    if (kept == 3'd0) begin
                                        trial <= 3'd0;
                                        step  <= END_BAND;
                                    end else begin
                                        step  <= DECIDE;
                                    end
                                end
                                default: step <= DECIDE;
                            endcase
                        end
                    end

                    ACQUIRE, LOST: begin
                        if (window_end) begin
                            if (locked_now) begin
                                lock  <= 1'b1;
                                state <= LOCKED;
                            end else if (windows == WIN_BITS'(LOCK_WINDOWS - 1)) begin
                                park <= 1'b1;
                                if (state == LOST) begin
                                    retry <= 1'b0;
                                    state <= PARKED;
                                end else if (!retry) begin
                                    retry <= 1'b1;
                                    state <= PARKED;
                                end else begin
                                    cal_fail <= 1'b1;
                                    state    <= FAIL;
                                end
                            end else begin
                                windows <= windows + 1'b1;
                            end
                        end
                    end

                    LOCKED: begin
                        if ((window_end && count != TARGET) || late_run == RUN_BITS'(LATE_RUN)) begin
                            lock      <= 1'b0;
                            lost_lock <= 1'b1;
                            windows   <= '0;
                            state     <= LOST;
                        end
                    end

                    FAIL: park <= 1'b1;

                    default: state <= PARKED;
                endcase
            end
        end
    end

    assign state_code = state;

    always_comb begin
        for (int b = 0; b < 8; b++)
            band_counts[8*b +: 8] = counts[b];
    end

endmodule
