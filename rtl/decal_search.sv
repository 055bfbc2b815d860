`timescale 1ns/1ps

// Binary search that sets the DTC code for 90 degrees between LOQ and LOI.
// A rising EN powers the blocks up and waits 8 clocks, then each bit from the MSB takes 4 clocks.
// The trial code goes out on an edge, STROBE fires 3 clocks later and DEC = 1 one clock after that
// keeps the bit. After the LSB the phase detector and comparator power down and DONE rises.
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

    logic       en_meta;
    logic       en_sync;
    logic [1:0] state;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic       running;
    logic       calibrating;
    logic       strobe_reg;
    logic       done_reg;
    logic       clk_gated;
    logic [7:0] kept;

    // EN synchroniser on the free-running clock
    always_ff @(posedge clk_sys or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(clk_gated),
        .CLK (clk_sys),
        .GATE(en_sync | (state != IDLE))
    );

    // code with the bit under test decided by DEC
    assign kept = dec ? code : (code & ~(8'd1 << bit_index));

    // search sequence
    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= 3'd0;
            bit_index   <= 3'd7;
            code        <= 8'd0;
            running     <= 1'b0;
            calibrating <= 1'b0;
            strobe_reg  <= 1'b0;
            done_reg    <= 1'b0;
        end else if (!en_sync) begin
            state       <= IDLE;
            running     <= 1'b0;
            calibrating <= 1'b0;
            strobe_reg  <= 1'b0;
            done_reg    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= SETTLE;
                    count       <= 3'd0;
                    code        <= 8'd0;
                    running     <= 1'b1;
                    calibrating <= 1'b1;
                end

                SETTLE: begin
                    count <= count + 3'd1;
                    if (count == 3'd7) begin
                        state     <= SEARCH;
                        count     <= 3'd0;
                        bit_index <= 3'd7;
                        code      <= 8'h80;
                    end
                end

                SEARCH: begin
                    count <= count + 3'd1;
                    if (count == 3'd2) strobe_reg <= 1'b1;
                    if (count == 3'd3) begin
                        strobe_reg <= 1'b0;
                        count      <= 3'd0;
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

    // Gate the enables with the raw EN, so that the IP powers down as soon as EN falls,
    // two clocks before the synchroniser lets the sequence return to idle.
    assign en_dtc  = en & running;
    assign en_rx   = en & running;
    assign en_pd   = en & calibrating;
    assign en_comp = en & calibrating;
    assign strobe  = en & strobe_reg;
    assign done    = en & done_reg;

endmodule
