`timescale 1ns/1ps

// Self-checking testbench of the search logic with a comparator that flips at a threshold code
module decal_search_tb;

    logic       clk_sys = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       dec = 1'b0;
    logic [7:0] code;
    logic       strobe, en_dtc, en_pd, en_comp, en_rx, done;

    integer threshold = 0;
    integer passes = 0;
    integer failures = 0;
    integer strobes = 0;
    integer gated_edges = 0;
    integer unknowns = 0;
    realtime strobe_rise = 0.0;
    realtime enable_time = 0.0;

    decal_search dut (.*);

    always #15.625 clk_sys = ~clk_sys;

    // comparator model: DEC = 1 while the code gives less than 90 degrees
    always @(posedge strobe) begin
        strobes = strobes + 1;
        strobe_rise = $realtime;
        dec <= #2 (code < threshold);
    end

    always @(negedge strobe) begin
        if ($realtime - strobe_rise < 31.0 || $realtime - strobe_rise > 31.5) begin
            $display("FAIL strobe high for %0.2f ns", $realtime - strobe_rise);
            failures = failures + 1;
        end
    end

    always @(posedge dut.clk_gated) gated_edges = gated_edges + 1;

    // no unknown output once reset is applied
    always @(code, strobe, en_dtc, en_pd, en_comp, en_rx, done) begin
        #0.001;
        if (((^{code, strobe, en_dtc, en_pd, en_comp, en_rx, done}) === 1'bx)) begin
            unknowns = unknowns + 1;
            $display("FAIL unknown output at %0t: %b %b%b%b%b%b%b", $realtime, code, strobe, en_dtc, en_pd, en_comp, en_rx, done);
        end
    end

    task automatic check(input string name, input logic condition);
        if (condition) passes = passes + 1;
        else begin
            failures = failures + 1;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    task automatic calibrate(input integer level);
        realtime took;
        threshold = level;
        strobes = 0;
        @(negedge clk_sys);
        #3.0 en = 1'b1;
        enable_time = $realtime;
        fork
            begin
                wait (en_dtc && en_pd && en_comp && en_rx);
                check("enables within 4 clocks", $realtime - enable_time < 4 * 31.25);
                wait (done);
                took = $realtime - enable_time;
                $display("threshold %0d: code %0d, done %0.3f us after EN", level, code, took / 1000.0);
                check("settled code", code == level - 1);
                check("done time", took > 1200.0 && took < 1450.0);
                check("eight strobes", strobes == 8);
                check("pd and comp off after done", !en_pd && !en_comp);
                check("dtc and rx on after done", en_dtc && en_rx);
            end
            begin
                #5000;
                check("done within 5 us", 1'b0);
            end
        join_any
        disable fork;
    endtask

    initial begin
        // reset
        #0.5 rst_n = 1'b0;
        #1;
        check("outputs cleared in reset", code == 8'd0 && !strobe && !en_dtc && !en_pd
              && !en_comp && !en_rx && !done);
        check("outputs known in reset", !((^{code, strobe, en_dtc, en_pd, en_comp, en_rx, done}) === 1'bx));
        #100 rst_n = 1'b1;

        // clock held while off
        gated_edges = 0;
        #1000;
        check("gated clock quiet while off", gated_edges == 0);

        // first calibration
        calibrate(113);
        repeat (10) @(posedge clk_sys);
        check("code held", code == 8'd112);

        // EN falls from DONE: everything drops at once
        #7.0 en = 1'b0;
        #1.0;
        check("enables drop with EN", !en_dtc && !en_pd && !en_comp && !en_rx && !done && !strobe);
        repeat (6) @(posedge clk_sys);
        check("back to idle", dut.state == 2'd0);
        gated_edges = 0;
        #2000;
        check("gated clock stops after EN falls", gated_edges == 0);

        // restart at another threshold
        calibrate(37);

        // EN falls in the middle of a search, then a full calibration follows
        en = 1'b0;
        #500;
        threshold = 90;
        en = 1'b1;
        #700 en = 1'b0;
        #1.0;
        check("enables drop in a search", !en_dtc && !en_pd && !en_comp && !en_rx && !done && !strobe);
        #500;
        check("idle after an aborted search", dut.state == 2'd0);
        calibrate(200);
        en = 1'b0;
        #500;
        calibrate(256);
        en = 1'b0;
        #500;
        calibrate(1);

        // asynchronous reset in detection mode
        #3.0 rst_n = 1'b0;
        #1.0;
        check("reset clears outputs", code == 8'd0 && !strobe && !en_dtc && !en_pd
              && !en_comp && !en_rx && !done);

        check("no unknown outputs", unknowns == 0);
        $display("decal_search_tb: %0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "decal_search_tb failed");
        $finish;
    end

endmodule
