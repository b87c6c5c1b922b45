`timescale 1ps/1fs

module model_tb;
    real vdd, vtune;
    reg en;
    reg [2:0] band;
    real outp, outn;
    wire div16;

    athermaltune_model dut (.vdd(vdd), .en(en), .vtune(vtune), .band(band), .outp(outp), .outn(outn),
                            .div16(div16));

    // SETTINGS
    reg [8*16-1:0] mode;
    reg [8*256-1:0] out_path;
    real vt_lo, vt_hi, vt_step, ripple_v, ripple_hz, settle_ns, record_ns, sample_ps;
    integer periods, fd, code, k, points;
    real v, t_first, t_last;

    task setting(input [8*32-1:0] name, input real fallback, output real value);
        reg [8*64-1:0] format;
        begin
            $sformat(format, "%0s=%%f", name);
            if (!$value$plusargs(format, value)) value = fallback;
        end
    endtask

    // TIMING OF DIV16
    // Mean frequency over a whole number of DIV16 periods, after two periods that let a new code settle.
    task div16_hz(output real hz);
        begin
            repeat (2) @(posedge div16);
            @(posedge div16);
            t_first = $realtime;
            repeat (periods) @(posedge div16);
            t_last = $realtime;
            hz = 16.0 * periods / ((t_last - t_first) * 1e-12);
        end
    endtask

    // RIPPLE SOURCE
    // The supply is refreshed at a fifth of the model's step, half a refresh off its grid.
    real vdd_ref, refresh_ps;
    reg ripple_on = 1'b0;
    always @(posedge ripple_on)
        while (1'b1) begin
            vdd = vdd_ref + ripple_v * $sin(2.0 * 3.14159265358979 * ripple_hz * $realtime * 1e-12);
            #(refresh_ps);
        end

    initial begin
        if (!$value$plusargs("mode=%s", mode)) begin
            $display("model_tb: no +mode=table|edges|ripple");
            $fatal(1);
        end
        if (!$value$plusargs("out=%s", out_path)) begin
            $display("model_tb: no +out=FILE");
            $fatal(1);
        end
        setting("vt_lo", 0.3, vt_lo);
        setting("vt_hi", 1.5, vt_hi);
        setting("vt_step", 0.05, vt_step);
        setting("ripple_v", 0.01, ripple_v);
        setting("ripple_hz", 20e6, ripple_hz);
        setting("settle_ns", 200.0, settle_ns);
        setting("record_ns", 1000.0, record_ns);
        setting("sample_ps", 20.0, sample_ps);
        if (!$value$plusargs("periods=%d", periods)) periods = 16;
        // the model reads its parameters at time 0
        #1;
        refresh_ps = dut.step_ps / 5.0;
        vdd_ref = dut.vdd_ref_v;
        vdd = vdd_ref;
        vtune = 0.9;
        band = 3'd0;
        en = 1'b0;
        fd = $fopen(out_path, "w");
        if (fd == 0) begin
            $display("model_tb: can't write %0s", out_path);
            $fatal(1);
        end
        points = $rtoi((vt_hi - vt_lo) / vt_step + 0.5);
        case (mode)
            // BAND TABLE
            "table": begin
                $fdisplay(fd, "point code vtune hz");
                for (code = 0; code < 8; code = code + 1)
                    for (k = 0; k <= points; k = k + 1) begin
                        v = vt_lo + k * (vt_hi - vt_lo) / points;
                        $fdisplay(fd, "%0d %0d %.4f %.9e", code * (points + 1) + k, code, v,
                                  dut.band_hz(code[2:0], v, vdd_ref));
                    end
            end
            // BAND EDGES
            "edges": begin
                $fdisplay(fd, "point code vtune hz");
                en = 1'b1;
                for (k = 0; k < 2; k = k + 1)
                    for (code = 0; code < 8; code = code + 1) begin
                        band = code[2:0];
                        vtune = k == 0 ? vt_lo : vt_hi;
                        div16_hz(v);
                        $fdisplay(fd, "%0d %0d %.4f %.9e", 8 * k + code, code, vtune, v);
                    end
            end
            // RIPPLE
            "ripple": begin
                setting("vtune", 0.9, vtune);
                if (!$value$plusargs("code=%d", code)) code = 0;
                band = code[2:0];
                en = 1'b1;
                ripple_on = 1'b1;
                #(settle_ns * 1000.0 + 0.5 * sample_ps);
                $fdisplay(fd, "time vdiff vdd");
                repeat ($rtoi(record_ns * 1000.0 / sample_ps)) begin
                    $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1e-12, outp - outn, vdd);
                    #(sample_ps);
                end
            end
            default: begin
                $display("model_tb: unknown mode %0s", mode);
                $fatal(1);
            end
        endcase
        $fclose(fd);
        $finish;
    end
endmodule
