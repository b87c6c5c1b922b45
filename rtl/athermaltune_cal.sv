// Band calibration of the athermaltune VCO: a binary search over the 3-bit bank, MSB first.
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
    // PERIODS
    // A timer load of N holds a state N + 1 periods; S_WAIT's 3 and the detection period make 4.
    localparam [4:0] WAIT_LOAD = 5'd2;
    localparam [4:0] SETTLE_LOAD = 5'd1;    // 2 periods
    localparam [4:0] WINDOW_LOAD = 5'd15;   // 16 periods
    localparam [4:0] READ_LOAD = 5'd1;      // count read 2 periods after the window closes

    // RESET SYNCHRONISER
    reg [1:0] reset_sync;
    always @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    reg [1:0] en_sync, force_sync;
    always @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            en_sync <= 2'b00;
            force_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
            force_sync <= {force_sync[0], force_band};
        end
    wire en_s    = en_sync[1];
    wire force_s = force_sync[1];

    // SEARCH SEQUENCE
    reg [2:0] state;
    reg [4:0] timer;
    reg [1:0] trial_bit;        // the bit on trial: 2, 1, 0
    reg [2:0] code;             // the stored band
    reg       done_stored;
    reg       window;           // the counting window, clk_ref domain
    reg       counter_clear_n;  // clears the div_clk domain while low
    wire [6:0] count;           // held data from the div_clk domain

    wire [2:0] bit_mask = 3'b001 << trial_bit;
    // A count at or above the target keeps the bit: the band still reaches the target frequency.
    wire       keep = (count >= target);

    always @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            state <= S_IDLE;
            timer <= 5'd0;
            trial_bit <= 2'd2;
            code <= 3'd0;
            done_stored <= 1'b0;
            window <= 1'b0;
            counter_clear_n <= 1'b0;
        end else if (!en_s || (force_s && state != S_IDLE)) begin
            // Falling en or a rising force_band aborts and holds the band; a result lasts while en is high.
            state <= S_IDLE;
            window <= 1'b0;
            counter_clear_n <= 1'b0;
            if (!en_s) done_stored <= 1'b0;
        end else begin
            case (state)
                S_IDLE:
                    // No search while force_band is high: it would measure one band three times.
                    if (!done_stored && !force_s) begin
                        state <= S_WAIT;
                        timer <= WAIT_LOAD;
                        code <= 3'd0;
                        trial_bit <= 2'd2;
                    end
                S_WAIT:
                    if (timer != 5'd0) timer <= timer - 5'd1;
                    else begin
                        state <= S_SETTLE;
                        timer <= SETTLE_LOAD;
                        code <= code | bit_mask;
                        counter_clear_n <= 1'b0;
                    end
                S_SETTLE:
                    if (timer != 5'd0) begin
                        timer <= timer - 5'd1;
                        counter_clear_n <= 1'b1;
                    end else begin
                        state <= S_WINDOW;
                        timer <= WINDOW_LOAD;
                        window <= 1'b1;
                    end
                S_WINDOW:
                    if (timer != 5'd0) timer <= timer - 5'd1;
                    else begin
                        state <= S_READ;
                        timer <= READ_LOAD;
                        window <= 1'b0;
                    end
                S_READ:
                    if (timer != 5'd0) timer <= timer - 5'd1;
                    else begin
                        counter_clear_n <= 1'b0;
                        if (trial_bit == 2'd0) begin
                            state <= S_IDLE;
                            done_stored <= 1'b1;
                            if (!keep) code <= code & ~bit_mask;
                        end else begin
                            // next bit
                            code <= (keep ? code : (code & ~bit_mask)) | (bit_mask >> 1);
                            trial_bit <= trial_bit - 2'd1;
                            state <= S_SETTLE;
                            timer <= SETTLE_LOAD;
                        end
                    end
                default: state <= S_IDLE;
            endcase
        end

    // DIV_CLK DOMAIN
    // The counter is cleared from clk_ref while the window is closed, so a divider that never toggles
    // counts 0 and the search ends on code 0, never on a stale count.
    reg [1:0] window_sync;
    reg [6:0] counter;
    always @(posedge div_clk or negedge counter_clear_n)
        if (!counter_clear_n) begin
            window_sync <= 2'b00;
            counter <= 7'd0;
        end else begin
            window_sync <= {window_sync[0], window};
            if (window_sync[1] && counter != 7'h7f) counter <= counter + 7'd1;
        end
    assign count = counter;

    assign band = force_band ? band_in : code;
    assign done = done_stored;
endmodule
