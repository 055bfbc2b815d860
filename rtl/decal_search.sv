`timescale 1ns/1ps

// Binary search that sets the DTC code for 90 degrees between LOQ and LOI.
// A rising EN powers the blocks up with the MSB trial code and waits a clock, then each bit from
// the MSB takes 3 clocks for bits 7 to 4 and 2 clocks for the rest: STROBE is high for the last
// half clock of the bit, and on the edge that ends it DEC = 1 keeps the bit and the next trial
// code goes out. After the LSB the phase detector and comparator power down and DONE rises,
// 21 clocks after the blocks power up. EN low clears the whole sequence at once, so any low
// pulse on EN restarts the search from the MSB.
module decal_search (
    input  logic       clk_sys,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dec,
    output logic [7:0] code,
    output logic       strobe,
    output logic       en_dtc,
    output logic       en_pd,
    output logic       en_comp,
    output logic       en_rx,
    output logic       done
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    localparam logic [2:0] SETTLE_LAST = 3'd0;

    // The phase detector settles to 0.1 degree at ss_hot in 2.5 clocks after the code steps of
    // bits 6 to 4 (64 to 16 codes), and in 1.5 clocks after the 8-code step of bit 3.
    localparam logic [2:0] LAST_LONG_BIT = 3'd4;
    localparam logic [1:0] LONG_BIT_CLOCKS = 2'd3;
    localparam logic [1:0] SHORT_BIT_CLOCKS = 2'd2;

    logic       armed_n;
    logic       en_meta;
    logic       en_sync;
    logic [1:0] state;
    logic [2:0] count;
    logic [1:0] phase;
    logic       last_clock;
    logic [2:0] bit_index;
    logic       running;
    logic       calibrating;
    logic       strobe_reg;
    logic       done_reg;
    logic       clk_gated;
    logic [7:0] kept;

    // EN synchroniser on the free-running clock
    // EN low clears it at once and a rising EN is seen two clocks later, so en_sync serves as
    // the search's reset, asserted asynchronously and released on a clock edge.
    assign armed_n = rst_n & en;

    always_ff @(posedge clk_sys or negedge armed_n) begin
        if (!armed_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(clk_gated),
        .CLK (clk_sys),
        .GATE(en_sync | (state != IDLE))
    );

    // clocks of the bit under test
    logic [1:0] bit_clocks;
    assign bit_clocks = (bit_index >= LAST_LONG_BIT) ? LONG_BIT_CLOCKS : SHORT_BIT_CLOCKS;

    // code with the bit under test decided by DEC
    assign kept = dec ? code : (code & ~(8'd1 << bit_index));

    // search sequence
    always_ff @(posedge clk_gated or negedge en_sync) begin
        if (!en_sync) begin
            state       <= IDLE;
            count       <= 3'd0;
            phase       <= 2'd0;
            last_clock  <= 1'b0;
            bit_index   <= 3'd7;
            code        <= 8'd0;
            running     <= 1'b0;
            calibrating <= 1'b0;
            done_reg    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= SETTLE;
                    count       <= 3'd0;
                    bit_index   <= 3'd7;
                    code        <= 8'h80;
                    running     <= 1'b1;
                    calibrating <= 1'b1;
                end

                SETTLE: begin
                    count <= count + 3'd1;
                    if (count == SETTLE_LAST) begin
                        state      <= SEARCH;
                        phase      <= 2'd0;
                        last_clock <= 1'b0;
                    end
                end

                SEARCH: begin
                    phase      <= last_clock ? 2'd0 : phase + 2'd1;
                    last_clock <= !last_clock && (phase + 2'd2 == bit_clocks);
                    if (last_clock) begin
                        if (bit_index == 3'd0) begin
                            state       <= HOLD;
                            code        <= kept;
                            calibrating <= 1'b0;
                            done_reg    <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code      <= kept | (8'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // STROBE in the last half clock of each bit
    // It rises on the falling edge, so the phase detector gets 2.5 or 1.5 clocks to settle after
    // a code change and the comparator half a clock to decide. It falls with last_clock on the edge
    // that samples DEC, because the SR latch holds DEC through the comparator's reset.
    always_ff @(negedge clk_gated or negedge en_sync) begin
        if (!en_sync) strobe_reg <= 1'b0;
        else strobe_reg <= (state == SEARCH) && last_clock;
    end

    // Gate the enables with the raw EN, so that the IP powers down as soon as EN falls
    assign en_dtc  = en & running;
    assign en_rx   = en & running;
    assign en_pd   = en & calibrating;
    assign en_comp = en & calibrating;
    assign strobe  = en & strobe_reg & last_clock;
    assign done    = en & done_reg;

endmodule
