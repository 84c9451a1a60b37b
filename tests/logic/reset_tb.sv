// Reset test of the logic

`timescale 1ns/1ps

module reset_tb;

    parameter bit FB_RUNNING = 1'b1;
    parameter bit MODE_PIN   = 1'b1;
    parameter int CYCLES     = 600;

    logic       clk_ref = 1'b0;
    logic       ref_running = 1'b1;
    logic       clk_fb  = 1'b0;
    logic       late    = 1'b0;
    logic       rst_n;
    logic       mode    = MODE_PIN;
    logic       reg_we  = 1'b0;
    logic [3:0] reg_addr  = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       lock;
    logic [2:0] band;
    logic       park;
    logic       fast;
    logic       div5;
    int         errors = 0;
    int         checks = 0;
    int         div5_moves = 0;
    realtime    released = 0;

    pirlane_logic #(.BIAS_CYCLES(150)) dut (.*);

    // 125 MHz reference, feedback 0.7% slow so its edges walk through the reference cycle
    always #4.0 if (ref_running || clk_ref) clk_ref = !clk_ref;
    always #4.028 if (FB_RUNNING) clk_fb = !clk_fb;

    task automatic check(input string where);
        checks++;
        // Icarus 13 takes $isunknown as true inside an if, so reduce the bits instead
        if ((^{reg_rdata, lock, band, park, fast, div5}) === 1'bx) begin
            errors++;
            if (errors <= 10)
                $display("FAIL %s t=%0t rdata=%b lock=%b band=%b park=%b fast=%b div5=%b",
                         where, $time, reg_rdata, lock, band, park, fast, div5);
        end
    endtask

    // With the pin held, div5 takes the pin's value in one move at most and then holds it.
    // The move comes six cycles after the release (reset synchronizer, pin synchronizer,
    // mode bit, div5), so the test allows eight.
    always @(div5) begin
        if (rst_n === 1'b1 && $realtime > released) begin
            div5_moves++;
            checks++;
            if (div5_moves > (MODE_PIN ? 0 : 1) || $realtime > released + 64.0) begin
                errors++;
                $display("FAIL div5 moved to %b at t=%0t, move %0d after the release", div5,
                         $time, div5_moves);
            end
        end
    end

    task automatic release_reset;
        rst_n      = 1'b1;
        released   = $realtime;
        div5_moves = 0;
        repeat (8) @(posedge clk_ref);
        checks++;
        if (div5 !== MODE_PIN) begin
            errors++;
            $display("FAIL div5=%b eight cycles after the release, pin %b", div5, MODE_PIN);
        end
        checks++;
        if (band !== 3'd4) begin
            errors++;
            $display("FAIL band=%b eight cycles after the release, 100 expected", band);
        end
    endtask

    // The reset only sets band bits, so the band reads 111 while it is held
    task automatic check_reset_band(input string where);
        checks++;
        if (band !== 3'd7) begin
            errors++;
            $display("FAIL band=%b %s, 111 expected", band, where);
        end
    endtask

    // check both clock edges and the middle of each reference cycle
    always @(posedge clk_ref) begin
        #0.5 check("after rising refclk");
        reg_addr <= reg_addr + 4'd1;
    end
    always @(negedge clk_ref) #0.5 check("after falling refclk");
    always @(posedge clk_fb) #0.5 check("after rising clk_fb");

    initial begin
        rst_n = 1'b0;
        $display("reset test: clk_fb %s, mode pin %b, %0d cycles",
                 FB_RUNNING ? "running" : "stopped", MODE_PIN, CYCLES);
        #1 check("in reset");
        check_reset_band("in reset");
        #40 release_reset();
        repeat (CYCLES / 2) @(posedge clk_ref);
        late = 1'b1;
        repeat (CYCLES / 2) @(posedge clk_ref);

        // reset again mid-run
        rst_n = 1'b0;
        #1 check("in second reset");
        check_reset_band("in second reset");
        #20 release_reset();
        repeat (100) @(posedge clk_ref);

        // reset with the reference stopped, released after it runs again
        ref_running = 1'b0;
        @(negedge clk_ref);
        rst_n = 1'b0;
        #1 check("in reset, reference stopped");
        check_reset_band("in reset, reference stopped");
        #200 check("after 200 ns in reset, reference stopped");
        check_reset_band("after 200 ns in reset, reference stopped");
        ref_running = 1'b1;
        #20 release_reset();
        repeat (100) @(posedge clk_ref);

        $display("reset test: %0d checks, %0d failed", checks, errors);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

endmodule
