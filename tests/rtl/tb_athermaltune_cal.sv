// Self-checking Icarus bench of athermaltune_cal with a behavioural frequency source.
// A result r for target T is right when band r can reach T (r = 0 or ceil(N(r)) >= T) and band r + 1
// cannot surely reach it (r = 7 or floor(N(r + 1)) < T).
`timescale 1ns/1fs

module tb_athermaltune_cal;
    reg        clk_ref = 1'b0;
    reg        rst_n = 1'b0;
    reg        en = 1'b0;
    reg        force_band = 1'b0;
    reg  [6:0] target = 7'd41;
    reg  [2:0] band_in = 3'd0;
    wire [2:0] band;
    wire       done;
    reg        div_clk = 1'b0;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    reg     watching = 1'b0;

    athermaltune_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .div_clk(div_clk), .target(target),
        .force_band(force_band), .band_in(band_in), .band(band), .done(done));

    always #10 clk_ref = ~clk_ref;      // 50 MHz

    // ---- behavioural frequency source -------------------------------------------------------------
    real f_mhz [0:7];
    initial begin
        f_mhz[0] = 2630.0;   // N 52.6
        f_mhz[1] = 2500.0;   // N 50 exactly
        f_mhz[2] = 2385.0;   // N 47.7
        f_mhz[3] = 2277.5;   // N 45.55
        f_mhz[4] = 2200.0;   // N 44 exactly
        f_mhz[5] = 2117.5;   // N 42.35
        f_mhz[6] = 2000.0;   // N 40 exactly
        f_mhz[7] = 1915.0;   // N 38.3
    end
    function real n_of(input integer code);     // counts per 16-period window: f x 20 ns
        n_of = f_mhz[code] * 0.02;
    endfunction

    reg [2:0] band_bank = 3'd0;                  // the bank as settled
    always @(band) band_bank <= #15 band;
    reg div_run = 1'b1;                          // 0 stops the divider (a dead DIV16)
    initial begin
        #3.217;                                  // an offset from clk_ref
        forever begin
            if (div_run && (^band_bank) !== 1'bx) #(8000.0 / f_mhz[band_bank]) div_clk = ~div_clk;
            else #1 div_clk = 1'b0;
        end
    end

    // ---- checking ---------------------------------------------------------------------------------
    task automatic check(input bit ok, input [8*96-1:0] what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: %0s (band %0d, done %b, target %0d)", $realtime, what, band, done,
                     target);
        end
    endtask

    always @(posedge clk_ref)
        // an X or Z on any bit (Icarus 13 misreads $isunknown of a concatenation)
        if (watching && (^{band, done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs < 5) $display("UNKNOWN at %0.1f ns: band %b done %b", $realtime, band, done);
        end

    function automatic bit allowed(input integer r, input integer t);
        bit reach, next_short;
        reach = (r == 0) || ($ceil(n_of(r)) >= t);
        next_short = (r == 7) || ($floor(n_of(r + 1)) < t);
        allowed = reach && next_short;
    endfunction

    task automatic periods(input integer n);
        repeat (n) @(posedge clk_ref);
    endtask

    // Wait for done, polling every nanosecond, at most limit_ns; returns the time waited in ns.
    task automatic wait_done(input integer limit_ns, output integer waited_ns);
        waited_ns = 0;
        while (done !== 1'b1 && waited_ns < limit_ns) begin
            #1 waited_ns = waited_ns + 1;
        end
    endtask

    // Raise en off the clock edge, wait for done; check the time and the result. expect_code >= 0 is a
    // hand-written answer; boundary says whether the answer must also be a band boundary of the table
    // (not so for a dead divider, whose count is 0 whatever the band).
    integer waited;
    task automatic calibrate(input integer t, input integer expect_code, input bit boundary = 1'b1);
        target = t;
        #3.3 en = 1'b1;
        wait_done(2000, waited);
        check(done === 1'b1, "done never rose");
        check(waited >= 65 * 20 && waited <= 67 * 20, "done not 66 periods after en");
        if (boundary) check(allowed(band, t), "result not a consistent band boundary for the target");
        if (expect_code >= 0) check(band == expect_code, "result differs from the hand-written answer");
    endtask

    // After done: the result holds while en stays high.
    task automatic holds(input integer n);
        reg [2:0] kept;
        kept = band;
        repeat (n) begin
            @(posedge clk_ref);
            #1 check(done === 1'b1 && band === kept, "result not held after done");
        end
    endtask

    task automatic disable_en;
        en = 1'b0;
        periods(4);
        #1 check(done === 1'b0, "done still high after en fell");
    endtask

    integer i;
    reg [2:0] held, result_kept;
    integer boundary [0:15];

    initial begin
        // outputs known right after the first reset
        #25 rst_n = 1'b1;
        watching = 1'b1;
        #1 check(done === 1'b0 && band === 3'd0, "reset state not code 0, done low");
        periods(3);

        // 1. hand-written answers: exact counts pin down count >= target
        calibrate(50, 1);  holds(10); disable_en;
        calibrate(44, 4);  holds(5);  disable_en;
        calibrate(40, 6);  holds(5);  disable_en;
        calibrate(45, 3);  holds(5);  disable_en;   // N(3) 45.55 floor 45, N(4) 44 < 45
        calibrate(48, -1); holds(5);  disable_en;   // N(2) 47.7 ceil 48: 1 or 2 by phase
        calibrate(38, 7);  holds(5);  disable_en;

        // 2. targets at every band boundary: floor and ceil of each band's count
        for (i = 0; i < 8; i = i + 1) begin
            boundary[2 * i] = $floor(n_of(i));
            boundary[2 * i + 1] = $ceil(n_of(i));
        end
        for (i = 0; i < 16; i = i + 1) begin
            calibrate(boundary[i], -1);
            disable_en;
        end

        // 3. unreachable targets end on code 0 (too high) or 7 (too low), with done
        calibrate(54, 0);   disable_en;
        calibrate(127, 0);  disable_en;
        calibrate(37, 7);   disable_en;
        calibrate(10, 7);   disable_en;
        calibrate(0, 7);    disable_en;

        // 4. en falling mid-run: abort, band held, done low; at several points of the sequence
        for (i = 0; i < 5; i = i + 1) begin
            target = 44;
            #3.3 en = 1'b1;
            periods(i == 0 ? 5 : i == 1 ? 9 : i == 2 ? 30 : i == 3 ? 47 : 65);
            #4.1 en = 1'b0;
            periods(3);
            #1 held = band;
            repeat (100) begin
                @(posedge clk_ref);
                #1 check(band === held && done === 1'b0, "band moved or done rose after an abort");
            end
            calibrate(44, 4); disable_en;          // a new calibration runs whole after an abort
        end

        // 5. reset mid-trial restarts cleanly: code 0 at once, then a new calibration with en high
        for (i = 0; i < 3; i = i + 1) begin
            target = (i == 1) ? 50 : 41;
            #3.3 en = 1'b1;
            periods(i == 0 ? 12 : i == 1 ? 35 : 58);
            #7.7 rst_n = 1'b0;
            #0.5 check(band === 3'd0 && done === 1'b0, "reset did not clear band and done at once");
            target = (i == 1) ? 40 : 44;
            #13 rst_n = 1'b1;
            wait_done(2200, waited);
            check(done === 1'b1 && allowed(band, target), "no clean calibration after a reset");
            check(waited >= 67 * 20 && waited <= 70 * 20, "calibration after reset not 66 periods + synchronisers");
            disable_en;
        end

        // 6a. force_band high at en rising: no search, done low, band = band_in; when force_band falls with
        //     en high and no valid result, the stored band shows and a calibration starts
        calibrate(50, 1); disable_en;              // stored band 1
        force_band = 1'b1;
        band_in = 3'd6;
        #3.3 en = 1'b1;
        for (i = 0; i < 100; i = i + 1) begin
            @(posedge clk_ref);
            if (i % 20 == 10) band_in = band_in + 3'd3;
            #1 check(done === 1'b0 && band === band_in, "searched, or band not band_in, under force_band");
        end
        target = 44;
        #2.2 force_band = 1'b0;
        #0.5 check(band === 3'd1, "stored band changed while force_band was high");
        wait_done(2200, waited);
        check(done === 1'b1 && band === 3'd4, "no calibration when force_band fell with en high");
        check(waited >= 65 * 20 && waited <= 67 * 20, "calibration after force_band fell not 66 periods");

        // 6b. force_band after done: band = band_in, done stays; when it falls, the result again, no search
        result_kept = band;
        for (i = 0; i < 8; i = i + 1) begin
            band_in = i;
            force_band = 1'b1;
            periods(3);
            #1 check(band === band_in && done === 1'b1, "forced code not on band, or done fell");
        end
        force_band = 1'b0;
        #0.5 check(band === result_kept, "result lost after forcing");
        holds(100);
        disable_en;

        // 6c. force_band rising mid-calibration aborts it; it runs whole once force_band falls
        target = 40;
        #3.3 en = 1'b1;
        periods(25);
        band_in = 3'd2;
        force_band = 1'b1;
        repeat (80) begin
            @(posedge clk_ref);
            #1 check(done === 1'b0 && band === 3'd2, "search went on under force_band");
        end
        force_band = 1'b0;
        wait_done(2200, waited);
        check(done === 1'b1 && band === 3'd6, "no whole calibration after force_band fell mid-run");
        disable_en;

        // 7. a dead divider counts 0: the search ends on code 0 with done, not on an old count
        calibrate(41, 5); disable_en;
        div_run = 1'b0;
        calibrate(41, 0, 1'b0); disable_en;
        div_run = 1'b1;
        calibrate(41, 5); disable_en;

        // 8. outputs known right after a reset taken while everything is still
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        periods(4);
        #1 check(band === 3'd0 && done === 1'b0, "not idle after a reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a hang is a failure, not a pass
    initial begin
        #2_000_000;
        $display("TIMEOUT: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
