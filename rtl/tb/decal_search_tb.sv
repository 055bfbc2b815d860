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
    integer restarts = 0;
    integer search_moves = 0;
    integer strobes_since_move = 0;
    integer strobes_since_restart = 0;
    logic [7:0] last_code = 8'd0;

    decal_search dut (.*);

    always #15.625 clk_sys = ~clk_sys;

    // comparator model: DEC = 1 while the code gives less than 90 degrees
    always @(posedge strobe) begin
        strobes = strobes + 1;
        strobe_rise = $realtime;
        dec <= #2 (code < threshold);
    end

    // STROBE is high for half a clock, unless EN cuts it short
    always @(negedge strobe) begin
        if (en && ($realtime - strobe_rise < 15.4 || $realtime - strobe_rise > 15.9)) begin
            $display("FAIL strobe high for %0.2f ns at %0t", $realtime - strobe_rise, $realtime);
            failures = failures + 1;
        end
    end

    always @(posedge dut.clk_gated) gated_edges = gated_edges + 1;

    // STROBE 3.5 clocks after the MSB trial goes out with the enables, 2.5 after the trials of
    // bits 6 to 4 and 1.5 after the others; the bit under test is the trial code's lowest set bit
    realtime code_time = 0.0;
    realtime strobe_wait;
    realtime strobe_due;

    always @(code) code_time = $realtime;

    always @(posedge strobe) begin
        strobe_wait = $realtime - code_time;
        if (code[6:0] == 7'd0) strobe_due = 3.5 * 31.25;
        else if (code[3:0] == 4'd0) strobe_due = 2.5 * 31.25;
        else strobe_due = 1.5 * 31.25;
        if (strobe_wait < strobe_due - 0.5 || strobe_wait > strobe_due + 0.5) begin
            $display("FAIL strobe %0.2f ns after code %0d, due %0.2f ns, at %0t", strobe_wait, code,
                     strobe_due, $realtime);
            failures = failures + 1;
        end else passes = passes + 1;
    end

    // CODE moves only when EN clears it, when a restart sets the MSB trial, or once per strobe
    always @(posedge strobe) begin
        strobes_since_move = strobes_since_move + 1;
        strobes_since_restart = strobes_since_restart + 1;
    end

    always @(code) begin
        if (code === 8'h80 && last_code === 8'd0) begin
            restarts = restarts + 1;
            search_moves = 0;
            strobes_since_move = 0;
            strobes_since_restart = 0;
        end else if (code !== 8'd0 || (en && rst_n)) begin
            search_moves = search_moves + 1;
            if (search_moves > 8 || strobes_since_move == 0) begin
                $display("FAIL code moved from %0d to %0d without a strobe at %0t", last_code, code,
                         $realtime);
                failures = failures + 1;
            end
            strobes_since_move = 0;
        end
        last_code = code;
    end

    // DONE only after eight strobes of a search started from the MSB
    always @(posedge done) begin
        if (strobes_since_restart != 8 || search_moves < 7 || search_moves > 8) begin
            $display("FAIL DONE after %0d strobes and %0d code moves at %0t", strobes_since_restart,
                     search_moves, $realtime);
            failures = failures + 1;
        end
    end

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
                check("done time", took > 706.0 && took < 756.0);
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

    // a whole search after a pulse: restarted, settled and on time
    task automatic await_restart(input string label, input integer level, input integer restarts_expected);
        realtime took;
        fork
            begin
                wait (done);
                took = $realtime - enable_time;
                $display("%s: code %0d, done %0.3f us after EN", label, code, took / 1000.0);
                check({"restart from the MSB, ", label}, restarts == restarts_expected);
                check({"settled code, ", label}, code == level - 1);
                check({"done time, ", label}, took > 706.0 && took < 756.0);
            end
            begin
                #5000;
                check({"done after ", label}, 1'b0);
            end
        join_any
        disable fork;
    endtask

    // EN low for WIDTH inside a bit, then a whole search from the MSB
    task automatic pulse_in_search(input integer level, input realtime width);
        integer restarts_before;
        threshold = level;
        restarts_before = restarts;
        @(negedge clk_sys);
        #3.0 en = 1'b1;
        repeat (4) @(posedge strobe);
        #20.0 en = 1'b0;
        #1.0;
        check("outputs drop in a pulse", !en_dtc && !en_pd && !en_comp && !en_rx && !done && !strobe);
        check("code cleared in a pulse", code == 8'd0);
        #(width - 1.0) en = 1'b1;
        enable_time = $realtime;
        await_restart($sformatf("%0.0f ns pulse in a bit", width), level, restarts_before + 2);
    endtask

    // EN low for WIDTH in detection, then a whole search from the MSB without a false DONE
    task automatic pulse_after_done(input integer level, input realtime width);
        integer restarts_before;
        threshold = level;
        restarts_before = restarts;
        repeat (5) @(posedge clk_sys);
        #7.0 en = 1'b0;
        #1.0;
        check("done drops in a pulse", !done && !en_dtc && !en_rx);
        #(width - 1.0) en = 1'b1;
        enable_time = $realtime;
        #1.0;
        check("no done right after a pulse", !done);
        await_restart($sformatf("%0.0f ns pulse after DONE", width), level, restarts_before + 1);
    endtask

    initial begin
        // reset
        // Icarus sees no edge on the EN clear while EN is already low, so the clear here comes
        // from the first clock edge inside the reset
        #0.5 rst_n = 1'b0;
        #99;
        check("outputs cleared in reset", code == 8'd0 && !strobe && !en_dtc && !en_pd
              && !en_comp && !en_rx && !done);
        check("outputs known in reset", !((^{code, strobe, en_dtc, en_pd, en_comp, en_rx, done}) === 1'bx));
        #1 rst_n = 1'b1;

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

        // short EN pulses: a 20 ns pulse inside a bit, 40 ns and 2 ns pulses after DONE
        en = 1'b0;
        #500;
        pulse_in_search(150, 20.0);
        pulse_after_done(60, 40.0);
        pulse_after_done(180, 2.0);
        check("eight strobes after the pulses", strobes_since_restart == 8);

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
