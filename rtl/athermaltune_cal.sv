// athermaltune_cal: band calibration of the athermaltune VCO (sky130hd).
//
// A binary search over the 3-bit capacitor bank, MSB first. Code 0 is the highest band (all capacitors
// off); a trial sets its bit (adds capacitance, lowers the frequency) and keeps it when the VCO still
// reaches the target: count >= target (review R10), where count is the number of div_clk (VCO / 16)
// rising edges in a window of 16 clk_ref periods, that is f_vco x 20 ns at 50 MHz.
//
// Sequence, in clk_ref periods after en rises:
//   2   en passes a two-flop synchroniser
//   4   wait for the core and the divider to start (the first of them is the edge detection)
//   3 x 20 trials: set the bit, 2 periods for the bank to settle, a 16-period window, and the count read
//          as held data 2 periods after the window closes; the last read raises done.
//   2 + 4 + 60 = 66 periods = 1.32 us.
//
// Clock domains. clk_ref runs the sequence. The 7-bit saturating counter runs on div_clk; the window
// enters that domain through a two-flop synchroniser, and the count comes back as data held still for
// 2 clk_ref periods before it is read. The counter is cleared asynchronously from a clk_ref flop
// (cnt_clr_n) at the start of each trial, while the window is closed, so a divider that never toggles
// gives a count of 0 and the search ends on code 0 with done, never on a stale count.
//
// Defined ends for bad input:
//   a target that no band reaches   -> code 0 (too high) or code 7 (too low), with done
//   en falling during a calibration -> abort: back to idle, done low, band held where it stood
//   rst_n low at any time           -> code 0, done low; on release with en high, a new calibration
//   force_band high                 -> band = band_in. No search runs while it is high: a rising en keeps
//                                      done low and the stored band unchanged, and force_band rising
//                                      mid-calibration aborts it. When force_band falls with en high and
//                                      no valid result (done low), a calibration starts.
// After done, the result is kept while en stays high (force_band may override the pins meanwhile).
// The port called force in the plan is force_band here: force is a reserved word of Verilog.
`timescale 1ns/1ps

module athermaltune_cal (
    input  wire       clk_ref,   // 50 MHz reference
    input  wire       rst_n,     // asynchronous assert, synchronous release
    input  wire       en,        // the macro's enable; rising starts a calibration, falling aborts
    input  wire       div_clk,   // DIV16 from the macro (through a kit inverter)
    input  wire [6:0] target,    // expected count over 16 reference periods: f_target x 20 ns
    input  wire       force_band, // manual band: band = band_in while high
    input  wire [2:0] band_in,
    output wire [2:0] band,      // to the macro's BAND pins (through kit buffers); 0 highest band
    output wire       done
);
    localparam [2:0] S_IDLE = 3'd0, S_WAIT = 3'd1, S_SETTLE = 3'd2, S_WINDOW = 3'd3, S_READ = 3'd4;
    localparam [4:0] WAIT_LOAD = 5'd2;      // 3 periods in S_WAIT + the detection period = 4
    localparam [4:0] SETTLE_LOAD = 5'd1;    // 2 periods
    localparam [4:0] WINDOW_LOAD = 5'd15;   // 16 periods
    localparam [4:0] READ_LOAD = 5'd1;      // read 2 periods after the window closes

    // Reset: asynchronous assert, release through two flops on clk_ref.
    reg [1:0] rst_sync;
    always @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_i_n = rst_sync[1];

    // en and force_band into clk_ref: two flops each.
    reg [1:0] en_sync, force_sync;
    always @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) begin
            en_sync    <= 2'b00;
            force_sync <= 2'b00;
        end else begin
            en_sync    <= {en_sync[0], en};
            force_sync <= {force_sync[0], force_band};
        end
    wire en_s    = en_sync[1];
    wire force_s = force_sync[1];

    // The sequence.
    reg [2:0] state;
    reg [4:0] tmr;
    reg [1:0] bit_i;       // the bit on trial: 2, 1, 0
    reg [2:0] code;        // the stored band
    reg       done_r;
    reg       win;         // the counting window, clk_ref domain
    reg       cnt_clr_n;   // clears the div_clk domain while low
    wire [6:0] count;      // held data from the div_clk domain

    wire [2:0] bit_mask = 3'b001 << bit_i;
    wire       keep = (count >= target);        // at or above the target frequency: add capacitance

    always @(posedge clk_ref or negedge rst_i_n)
        if (!rst_i_n) begin
            state     <= S_IDLE;
            tmr       <= 5'd0;
            bit_i     <= 2'd2;
            code      <= 3'd0;
            done_r    <= 1'b0;
            win       <= 1'b0;
            cnt_clr_n <= 1'b0;
        end else if (!en_s || (force_s && state != S_IDLE)) begin
            // Abort (en low, or force_band rising mid-calibration): idle, band held. A result stays valid
            // only while en stays high.
            state     <= S_IDLE;
            win       <= 1'b0;
            cnt_clr_n <= 1'b0;
            if (!en_s) done_r <= 1'b0;
        end else begin
            case (state)
                S_IDLE:
                    if (!done_r && !force_s) begin
                        state <= S_WAIT;
                        tmr   <= WAIT_LOAD;
                        code  <= 3'd0;
                        bit_i <= 2'd2;
                    end
                S_WAIT:
                    if (tmr != 5'd0) tmr <= tmr - 5'd1;
                    else begin
                        state     <= S_SETTLE;
                        tmr       <= SETTLE_LOAD;
                        code      <= code | bit_mask;   // set the bit on trial (MSB first)
                        cnt_clr_n <= 1'b0;
                    end
                S_SETTLE:
                    if (tmr != 5'd0) begin
                        tmr       <= tmr - 5'd1;
                        cnt_clr_n <= 1'b1;              // release the clear a period before the window
                    end else begin
                        state <= S_WINDOW;
                        tmr   <= WINDOW_LOAD;
                        win   <= 1'b1;
                    end
                S_WINDOW:
                    if (tmr != 5'd0) tmr <= tmr - 5'd1;
                    else begin
                        state <= S_READ;
                        tmr   <= READ_LOAD;
                        win   <= 1'b0;
                    end
                S_READ:
                    if (tmr != 5'd0) tmr <= tmr - 5'd1;
                    else begin
                        cnt_clr_n <= 1'b0;
                        if (bit_i == 2'd0) begin
                            state  <= S_IDLE;
                            done_r <= 1'b1;
                            if (!keep) code <= code & ~bit_mask;
                        end else begin
                            // keep or drop this bit, and set the next one
                            code  <= (keep ? code : (code & ~bit_mask)) | (bit_mask >> 1);
                            bit_i <= bit_i - 2'd1;
                            state <= S_SETTLE;
                            tmr   <= SETTLE_LOAD;
                        end
                    end
                default: state <= S_IDLE;
            endcase
        end

    // div_clk domain: window synchroniser and the 7-bit saturating counter, cleared from clk_ref.
    reg [1:0] win_sync;
    reg [6:0] cnt;
    always @(posedge div_clk or negedge cnt_clr_n)
        if (!cnt_clr_n) begin
            win_sync <= 2'b00;
            cnt      <= 7'd0;
        end else begin
            win_sync <= {win_sync[0], win};
            if (win_sync[1] && cnt != 7'h7f) cnt <= cnt + 7'd1;
        end
    assign count = cnt;

    assign band = force_band ? band_in : code;
    assign done = done_r;
endmodule
