// Pirlane control logic

`timescale 1ns/1ps

module pirlane_logic #(
    parameter int BIAS_CYCLES     = 150,
    parameter int LATE_QUIET      = 64,
    parameter int WATCHDOG_CYCLES = 16
) (
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       late,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic [2:0] band,
    output logic       park,
    output logic       fast,
    output logic       div5
);

    localparam int COUNT_BITS = 9;

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_STATUS = 4'd1;
    localparam logic [3:0] ADDR_COUNT  = 4'd2;
    localparam logic [3:0] ADDR_STATE  = 4'd3;

    logic                  rst_ref_n;
    logic                  rst_fb_n;
    logic [COUNT_BITS-1:0] count_gray;
    logic [2:0]            ref_gray;
    logic [2:0]            ref_count;
    logic                  ref_lost_fb;
    logic                  ref_lost;
    logic                  ref_lost_ack;
    logic                  mode_pin;
    logic                  mode_pin_last;
    logic                  mode_reg;
    logic                  relock;
    logic                  manual_enable;
    logic [2:0]            manual_band;
    logic                  seq_park;
    logic                  seq_lock;
    logic                  lost_lock;
    logic                  lost_sticky;
    logic                  lost_ref_sticky;
    logic                  cal_fail;
    logic                  retry;
    logic [2:0]            state_code;
    logic [7:0]            last_count;
    logic [63:0]           band_counts;
    logic [7:0]            band_count;
    logic                  write_ctrl;
    logic                  write_status;
    logic                  unused_wdata;

    // reset release in each clock domain
    pirlane_reset_sync reset_ref (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_n_sync(rst_ref_n)
    );

    pirlane_reset_sync reset_fb (
        .clk       (clk_fb),
        .rst_n     (rst_n),
        .rst_n_sync(rst_fb_n)
    );

    // Count reference edges in Gray code for the watchdog. A single toggle aliases when
    // clk_fb runs near half the reference and looks stopped; three bits alias only at an eighth.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count <= 3'd0;
            ref_gray  <= 3'd0;
        end else begin
            ref_count <= ref_count + 3'd1;
            ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
        end
    end

    pirlane_fb_domain #(
        .COUNT_BITS     (COUNT_BITS),
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
    ) fb_domain (
        .clk_fb      (clk_fb),
        .rst_n       (rst_fb_n),
        .ref_gray    (ref_gray),
        .ref_lost_ack(ref_lost_ack),
        .count_gray  (count_gray),
        .ref_lost    (ref_lost_fb)
    );

    pirlane_sync #(.WIDTH(1)) sync_ref_lost (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (ref_lost_fb),
        .q    (ref_lost)
    );

    // Reset the mode synchronizer to the same 1 as the pin's last value, so a pin held
    // high reads as no change and a pin held low as one change to 0.
    pirlane_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) sync_mode (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (mode),
        .q    (mode_pin)
    );

    // register writes, bits 7:6 of CTRL are spare
    assign unused_wdata = &{1'b0, reg_wdata[7:6]};
    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    // The mode bit follows the pin on each pin edge and the register on each write, so the
    // last change wins. It starts at 1 and takes a low pin through the first pin edge.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            mode_pin_last   <= 1'b1;
            mode_reg        <= 1'b1;
            relock          <= 1'b0;
            manual_enable   <= 1'b0;
            manual_band     <= 3'd0;
            lost_sticky     <= 1'b0;
            lost_ref_sticky <= 1'b0;
        end else begin
            mode_pin_last <= mode_pin;
            relock        <= 1'b0;

            if (mode_pin != mode_pin_last)
                mode_reg <= mode_pin;

            if (write_ctrl) begin
                mode_reg      <= reg_wdata[0];
                manual_enable <= reg_wdata[2];
                manual_band   <= reg_wdata[5:3];
                relock        <= reg_wdata[1] || reg_wdata[2] != manual_enable
                                 || (reg_wdata[2] && reg_wdata[5:3] != manual_band);
            end

            // sticky bits, cleared by writing 1
            if (lost_lock)
                lost_sticky <= 1'b1;
            else if (write_status && reg_wdata[1])
                lost_sticky <= 1'b0;

            if (ref_lost)
                lost_ref_sticky <= 1'b1;
            else if (write_status && reg_wdata[3])
                lost_ref_sticky <= 1'b0;
        end
    end

    pirlane_sequencer #(
        .COUNT_BITS (COUNT_BITS),
        .BIAS_CYCLES(BIAS_CYCLES),
        .LATE_QUIET (LATE_QUIET)
    ) sequencer (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .count_gray   (count_gray),
        .late         (late),
        .ref_lost     (ref_lost),
        .mode         (mode_reg),
        .relock       (relock),
        .manual_enable(manual_enable),
        .manual_band  (manual_band),
        .park         (seq_park),
        .fast         (fast),
        .div5         (div5),
        .band         (band),
        .lock         (seq_lock),
        .lost_lock    (lost_lock),
        .ref_lost_ack (ref_lost_ack),
        .cal_fail     (cal_fail),
        .retry        (retry),
        .state_code   (state_code),
        .last_count   (last_count),
        .band_counts  (band_counts)
    );

    // The watchdog acts on park and lock directly, because the reference domain is frozen
    // while refclk is stopped.
    assign park = seq_park || ref_lost_fb;
    assign lock = seq_lock && !ref_lost_fb;

    // register reads, one band count at each of addresses 8 to 15
    assign band_count = band_counts[8*reg_addr[2:0] +: 8];

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {2'b00, manual_band, manual_enable, 1'b0, mode_reg};
            ADDR_STATUS: reg_rdata = {1'b0, band, lost_ref_sticky, cal_fail, lost_sticky, lock};
            ADDR_COUNT:  reg_rdata = last_count;
            ADDR_STATE:  reg_rdata = {ref_lost, park, fast, div5, retry, state_code};
            4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15:
                         reg_rdata = band_count;
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
