`timescale 1ns/1ps

module logic_tb;
    // BENCH
    reg        clk_ref = 1'b0;
    reg        rst_n = 1'b1;
    reg        en = 1'b0;
    reg        force_band = 1'b0;
    reg  [2:0] band_in = 3'd0;
    reg  [6:0] target = 7'd36;
    real       vdd = 1.8;
    real       vtune = 0.9;
    wire [2:0] band;
    wire       done;
    wire       div16;

    athermaltune_model model (
        .vdd(vdd), .en(en), .vtune(vtune), .band(band), .outp(), .outn(), .div16(div16));

    athermaltune_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .en(en), .div_clk(div16), .target(target),
        .force_band(force_band), .band_in(band_in), .band(band), .done(done));

    always #10 clk_ref = ~clk_ref;

    // LIMITS
    localparam real MARGIN = 0.05;          // counts, for the window's synchroniser
    localparam real DONE_LIMIT_NS = 1500.0;
    localparam integer FIRST_TARGET = 36;
    localparam integer LAST_TARGET = 58;

    // BAND TABLE
    // The model's own frequency of each code at VTUNE 0.9 V, and its count over a window, f x 20 ns.
    real f_band [0:7];
    real n_band [0:7];
    task make_table;
        integer c;
        for (c = 0; c < 8; c = c + 1) begin
            f_band[c] = model.band_hz(c[2:0], vtune, vdd);
            n_band[c] = f_band[c] * 20e-9;
        end
    endtask

    function integer nearest_code(input integer t);
        integer c;
        real best;
        begin
            nearest_code = 0;
            best = 1e30;
            for (c = 0; c < 8; c = c + 1)
                if ((f_band[c] - t * 50e6) ** 2 < best) begin
                    best = (f_band[c] - t * 50e6) ** 2;
                    nearest_code = c;
                end
        end
    endfunction

    // CHECKS
    reg [8*32-1:0] set_name;
    integer checks = 0;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer beyond = 0;

    task check(input ok, input [8*24-1:0] case_name, input [8*64-1:0] what);
        begin
            checks = checks + 1;
            if (ok !== 1'b1) begin
                failures = failures + 1;
                $display("FAIL set=%0s case=%0s target=%0d code=%0d done=%b at %0.1f ns: %0s", set_name,
                         case_name, target, band, done, $realtime, what);
            end
        end
    endtask

    // The search ends on the lowest band whose count reaches the target; a count is floor or ceil of N.
    task check_code(input [8*24-1:0] case_name);
        integer c;
        reg reach, next_short;
        begin
            checks = checks + 1;
            if (^band === 1'bx) begin
                failures = failures + 1;
                $display("FAIL set=%0s case=%0s target=%0d code=%b: unknown code", set_name, case_name, target,
                         band);
            end else begin
                c = band;
                reach = (c == 0) || (n_band[c] > target - 1 - MARGIN);
                next_short = (c == 7) || (n_band[c + 1] < target + MARGIN);
                if (!(reach && next_short)) begin
                    failures = failures + 1;
                    $display("FAIL set=%0s case=%0s target=%0d code=%0d N(%0d)=%0.3f N(%0d)=%0.3f: %0s", set_name,
                             case_name, target, c, c, n_band[c], (c + 1) % 8, n_band[(c + 1) % 8],
                             reach ? "the next code reaches the target too" : "the code does not reach the target");
                end
            end
        end
    endtask

    // RESET TEST
    // From the first reset on, an X or Z on band or done at any clk_ref edge is counted.
    reg watching = 1'b0;
    always @(posedge clk_ref)
        if (watching && (^{band, done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 5)
                $display("UNKNOWN set=%0s at %0.1f ns: band %b done %b", set_name, $realtime, band, done);
        end

    // EDGES AND TIMES
    real t_done = -1.0;
    always @(posedge done) t_done = $realtime;
    integer div_edges = 0;
    always @(posedge div16) div_edges = div_edges + 1;

    task periods(input integer n);
        repeat (n) @(posedge clk_ref);
    endtask

    task wait_done(input real start_ns);
        while (done !== 1'b1 && $realtime - start_ns < DONE_LIMIT_NS + 200.0) #1;
    endtask

    // A search from a start (en rising, reset released or force_band falling) at start_ns.
    task check_search(input [8*24-1:0] case_name, input real start_ns);
        begin
            wait_done(start_ns);
            check(done === 1'b1 && t_done >= start_ns && t_done - start_ns <= DONE_LIMIT_NS, case_name,
                  "done not within 1.5 us");
            check_code(case_name);
        end
    endtask

    // en rises off the clock edge, by an offset that moves DIV16's phase against the window.
    real t_en;
    task raise_en(input real offset_ns);
        begin
            @(posedge clk_ref);
            #(offset_ns) en = 1'b1;
            t_en = $realtime;
        end
    endtask

    task drop_en(input [8*24-1:0] case_name);
        begin
            #2.9 en = 1'b0;
            periods(4);
            #1 check(done === 1'b0, case_name, "done still high after en fell");
        end
    endtask

    task hold_result(input [8*24-1:0] case_name, input integer n);
        reg [2:0] kept;
        begin
            kept = band;
            repeat (n) begin
                @(posedge clk_ref);
                #1 check(done === 1'b1 && band === kept, case_name, "result not held after done");
            end
        end
    endtask

    // SWEEP
    // Every target at one parameter set; one RESULT line a target for the calibration record.
    task sweep;
        integer t, nearest;
        begin
            for (t = FIRST_TARGET; t <= LAST_TARGET; t = t + 1) begin
                target = t;
                raise_en(1.3 + ((t * 7) % 19));
                check_search("search", t_en);
                nearest = nearest_code(t);
                $display("RESULT set=%0s target=%0d code=%0d nearest=%0d f_hz=%0.6e", set_name, t, band, nearest,
                         (^band === 1'bx) ? 0.0 : f_band[band]);
                if (^band !== 1'bx && (band > nearest + 1 || band + 1 < nearest)) begin
                    beyond = beyond + 1;
                    $display("BEYOND set=%0s target=%0d code=%0d nearest=%0d", set_name, t, band, nearest);
                end
                hold_result("search_hold", 3);
                drop_en("search_drop");
            end
        end
    endtask

    // EN FALLING MID-TRIAL
    // Falling en holds the band and clears done, the model stops, and a new en gives a whole search.
    task en_abort(input integer t, input integer after);
        reg [2:0] held;
        integer edges;
        begin
            target = t;
            raise_en(4.7);
            periods(after);
            #3.1 en = 1'b0;
            periods(3);
            #1 held = band;
            edges = div_edges;
            repeat (40) begin
                @(posedge clk_ref);
                #1 check(band === held && done === 1'b0, "en_abort", "band moved or done rose after en fell");
            end
            check(div_edges == edges && div16 === 1'b0, "en_abort", "the model ran with en low");
            raise_en(8.9);
            check_search("en_abort_again", t_en);
            drop_en("en_abort_drop");
        end
    endtask

    // RESET MID-TRIAL
    task reset_abort(input integer t, input integer after);
        real t_release;
        begin
            target = t;
            raise_en(6.1);
            periods(after);
            #7.7 rst_n = 1'b0;
            #0.5 check(band === 3'd0 && done === 1'b0, "reset", "reset did not clear band and done");
            #13 rst_n = 1'b1;
            t_release = $realtime;
            check_search("reset_again", t_release);
            drop_en("reset_drop");
        end
    endtask

    // FORCE_BAND AND BAND_IN
    task force_sequences(input integer t);
        integer i;
        real t_release;
        reg [2:0] kept, stored;
        begin
            // a stored result other than code 0, which a search under force_band would clear
            target = 7'd36;
            raise_en(7.1);
            check_search("force_stored", t_en);
            drop_en("force_drop");
            stored = band;
            // taken with en rising: band follows band_in, no search
            force_band = 1'b1;
            band_in = 3'd5;
            target = t;
            raise_en(2.3);
            for (i = 0; i < 100; i = i + 1) begin
                @(posedge clk_ref);
                if (i % 20 == 10) band_in = band_in + 3'd3;
                #1 check(done === 1'b0 && band === band_in, "force_taken", "searched, or band not band_in");
            end
            // released with en high and no result: a search starts
            #2.2 force_band = 1'b0;
            t_release = $realtime;
            #0.5 check(band === stored, "force_released", "stored band changed while force_band was high");
            check_search("force_released", t_release);
            // taken after done: band_in shows, done stays; released: the result again, no new search
            kept = band;
            for (i = 0; i < 8; i = i + 1) begin
                band_in = i;
                force_band = 1'b1;
                periods(3);
                #1 check(band === band_in && done === 1'b1, "force_after_done", "band not band_in, or done fell");
            end
            force_band = 1'b0;
            #0.5 check(band === kept, "force_after_done", "result lost after force_band fell");
            hold_result("force_after_done", 80);
            drop_en("force_drop");
            // taken mid-search: the search stops; released: a whole search
            target = t + 3;
            raise_en(5.5);
            periods(25);
            band_in = 3'd2;
            force_band = 1'b1;
            repeat (80) begin
                @(posedge clk_ref);
                #1 check(done === 1'b0 && band === 3'd2, "force_mid_search", "search went on under force_band");
            end
            #3.7 force_band = 1'b0;
            t_release = $realtime;
            check_search("force_mid_released", t_release);
            drop_en("force_drop");
        end
    endtask

    // SEQUENCE
    reg sequences;
    integer k;
    initial begin
        if (!$value$plusargs("set=%s", set_name)) set_name = "unnamed";
        sequences = $test$plusargs("sequences");
        // the model has read its parameter file at time 0
        #0.001;
        vdd = model.vdd_ref_v;
        make_table;
        for (k = 0; k < 8; k = k + 1)
            $display("BAND set=%0s code=%0d f_hz=%0.6e count=%0.3f", set_name, k, f_band[k], n_band[k]);
        #5 rst_n = 1'b0;
        watching = 1'b1;
        #40 rst_n = 1'b1;
        periods(3);
        #1 check(band === 3'd0 && done === 1'b0, "reset", "not code 0 and done low after reset");

        sweep;

        if (sequences) begin
            force_sequences(44);
            // en falls as the logic reaches each state of the search
            en_abort(45, 1);        // waiting for the core
            en_abort(41, 5);        // bit 2 settling
            en_abort(47, 16);       // bit 2 window
            en_abort(38, 23);       // bit 2 reading
            en_abort(43, 33);       // bit 1 window
            en_abort(39, 45);       // bit 0 settling
            en_abort(50, 62);       // bit 0 reading
            reset_abort(42, 12);    // bit 2 window
            reset_abort(46, 35);    // bit 1 window
            reset_abort(40, 58);    // bit 0 window
        end

        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        periods(4);
        #1 check(band === 3'd0 && done === 1'b0, "reset", "not code 0 and done low after a reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("beyond_one_band = %0d", beyond);
        $finish;
    end

    // A hang is a failure, never a pass.
    initial begin
        #400_000;
        $display("TIMEOUT set=%0s: the bench did not finish", set_name);
        $finish;
    end
endmodule
