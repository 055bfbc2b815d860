`timescale 1ns/1ps

// Reset test of the search logic, for the RTL and the gate netlist alike
module decal_search_reset_tb;

    localparam real HALF_PERIOD = 15.625;
    localparam integer SEARCH_CLOCKS = 200;

    logic       clk_sys;
    logic       rst_n;
    logic       en;
    logic       dec;
    logic [7:0] code;
    logic       strobe, en_dtc, en_pd, en_comp, en_rx, done;

    decal_search dut (.*);

    wire  [13:0] outputs = {code, strobe, en_dtc, en_pd, en_comp, en_rx, done};
    logic [13:0] unknown = '0;
    logic        released = 1'b0;
    logic        clock_on = 1'b0;
    logic [7:0]  pattern = 8'b1011_0010;
    integer      searches = 0;

    function automatic string output_name(input integer index);
        string names[6] = '{"done", "en_rx", "en_comp", "en_pd", "en_dtc", "strobe"};
        if (index >= 6) return $sformatf("code[%0d]", index - 6);
        return names[index];
    endfunction

    always begin
        wait (clock_on);
        #HALF_PERIOD clk_sys = ~clk_sys;
    end

    // comparator model: a fixed pattern of decisions, one per strobe
    always @(posedge strobe) begin
        pattern = {pattern[6:0], pattern[7] ^ pattern[5]};
        dec <= #2 pattern[0];
    end

    always @(posedge done) searches = searches + 1;

    // The outputs are sampled every nanosecond, off the clock edges, from the release on.
    initial begin
        wait (released);
        #0.0625;
        forever begin
            for (int index = 0; index < 14; index++)
                if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
            #1;
        end
    end

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk_sys);
    endtask

    initial begin
        // every input unknown, then reset asserted with the others still unknown
        clk_sys = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;
        dec = 1'bx;
        #20 rst_n = 1'b0;
        #100;

        // known inputs under reset
        clk_sys = 1'b0;
        en = 1'b0;
        dec = 1'b0;
        clock_on = 1'b1;
        clocks(4);

        // release, then a whole search from EN
        #3 rst_n = 1'b1;
        released = 1'b1;
        clocks(4);
        #3 en = 1'b1;
        fork
            wait (searches == 1);
            clocks(SEARCH_CLOCKS);
        join_any
        disable fork;
        clocks(4);

        // EN low and high again restarts the search
        #3 en = 1'b0;
        clocks(4);
        #3 en = 1'b1;
        clocks(20);

        for (int index = 13; index >= 0; index--)
            if (unknown[index]) $display("unknown after reset: %s", output_name(index));
        $display("searches_done = %0d", searches);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
