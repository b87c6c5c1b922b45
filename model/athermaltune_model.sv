// Real-number model of the athermaltune macro, from the tank's capacitance to OUTP, OUTN and DIV16.
`timescale 1ps/1fs

module athermaltune_model (
    input  real        vdd,        // supply, V
    input  wire        en,
    input  real        vtune,      // V
    input  wire [2:0]  band,       // 0 is the highest band
    output real        outp,       // V
    output real        outn,
    output reg         div16
);
    // PARAMETER FILE
    // One "name value" pair a line, as benches/model.py writes it; "cv VTUNE FARAD" lines hold the
    // varactors' large-signal capacitance against VTUNE in rising VTUNE. Lines starting with # are notes.
    localparam integer CV_MAX = 64;
    real l_h, c0_f, vdd_ref_v, cs_f_per_v, cr_f_per_v, slow_corner_hz, amplitude_v, common_v;
    real am_static_per_v, am_ripple_per_v;
    real cbit [0:2];
    real cv_vtune [0:CV_MAX-1];
    real cv_f [0:CV_MAX-1];
    integer cv_points;
    real step_ps;

    // STATE
    real phase;                    // cycles since enable
    real vdd_slow;                 // supply through the first-order low-pass
    real capacitance, frequency_hz, swing;
    reg  running;
    reg  ready = 1'b0;             // parameters read

    // VARACTOR TABLE
    function real varactor_f(input real v);
        integer k;
        begin
            if (v <= cv_vtune[0]) varactor_f = cv_f[0];
            else if (v >= cv_vtune[cv_points-1]) varactor_f = cv_f[cv_points-1];
            else begin
                varactor_f = cv_f[cv_points-1];
                for (k = 1; k < cv_points; k = k + 1)
                    if (v < cv_vtune[k] && v >= cv_vtune[k-1]) begin
                        varactor_f = cv_f[k-1] + (cv_f[k] - cv_f[k-1]) * (v - cv_vtune[k-1])
                                     / (cv_vtune[k] - cv_vtune[k-1]);
                        k = cv_points;
                    end
            end
        end
    endfunction

    // TANK CAPACITANCE
    // C = C0 + n(BAND) Cu + Cv(VTUNE) + Cs (Vslow - Vref) + Cr (VDD - Vslow)
    function real tank_f(input [2:0] code, input real v_tune, input real v_dd, input real v_slow);
        begin
            tank_f = c0_f + (code[0] ? cbit[0] : 0.0) + (code[1] ? cbit[1] : 0.0) + (code[2] ? cbit[2] : 0.0)
                     + varactor_f(v_tune) + cs_f_per_v * (v_slow - vdd_ref_v) + cr_f_per_v * (v_dd - v_slow);
        end
    endfunction

    // AMPLITUDE
    // A = A0 (1 + as (Vslow - Vref) + ar (VDD - Vslow)), as and ar relative per volt
    function real amplitude_f(input real v_dd, input real v_slow);
        amplitude_f = amplitude_v * (1.0 + am_static_per_v * (v_slow - vdd_ref_v) + am_ripple_per_v * (v_dd - v_slow));
    endfunction

    // FREQUENCY
    // The static frequency of a band, for benches that build the model's own band table.
    function real band_hz(input [2:0] code, input real v_tune, input real v_dd);
        band_hz = 1.0 / (2.0 * 3.14159265358979 * $sqrt(l_h * tank_f(code, v_tune, v_dd, v_dd)));
    endfunction

    // READ PARAMETERS
    task read_number(input integer fd, input [8*64-1:0] name, output real value);
        integer status;
        begin
            status = $fscanf(fd, "%f", value);
            if (status != 1) begin
                $display("athermaltune_model: no number after %0s", name);
                $fatal(1);
            end
        end
    endtask

    task read_parameters;
        integer fd, status, c;
        reg [8*256-1:0] path;
        reg [8*64-1:0] name;
        real value, value2;
        integer seen;
        begin
            if (!$value$plusargs("model_params=%s", path)) begin
                $display("athermaltune_model: no +model_params=FILE");
                $fatal(1);
            end
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("athermaltune_model: can't open %0s", path);
                $fatal(1);
            end
            cv_points = 0;
            seen = 0;
            c = $fgetc(fd);
            while (c != -1) begin
                if (c == "#") begin
                    while (c != "\n" && c != -1) c = $fgetc(fd);
                end else if (c != "\n" && c != " " && c != "\t" && c != "\r") begin
                    status = $ungetc(c, fd);
                    status = $fscanf(fd, "%s", name);
                    case (name)
                        "l_h":            begin read_number(fd, name, l_h);            seen = seen | 1;    end
                        "c0_f":           begin read_number(fd, name, c0_f);           seen = seen | 2;    end
                        "vdd_ref_v":      begin read_number(fd, name, vdd_ref_v);      seen = seen | 4;    end
                        "cbit0_f":        begin read_number(fd, name, cbit[0]);        seen = seen | 8;    end
                        "cbit1_f":        begin read_number(fd, name, cbit[1]);        seen = seen | 16;   end
                        "cbit2_f":        begin read_number(fd, name, cbit[2]);        seen = seen | 32;   end
                        "cs_f_per_v":     begin read_number(fd, name, cs_f_per_v);     seen = seen | 64;   end
                        "cr_f_per_v":     begin read_number(fd, name, cr_f_per_v);     seen = seen | 128;  end
                        "slow_corner_hz": begin read_number(fd, name, slow_corner_hz); seen = seen | 256;  end
                        "amplitude_v":    begin read_number(fd, name, amplitude_v);    seen = seen | 512;  end
                        "common_v":       begin read_number(fd, name, common_v);       seen = seen | 1024; end
                        "am_static_per_v": begin read_number(fd, name, am_static_per_v); seen = seen | 2048; end
                        "am_ripple_per_v": begin read_number(fd, name, am_ripple_per_v); seen = seen | 4096; end
                        "cv": begin
                            read_number(fd, name, value);
                            read_number(fd, name, value2);
                            if (cv_points == CV_MAX || (cv_points > 0 && value <= cv_vtune[cv_points-1])) begin
                                $display("athermaltune_model: cv points not in rising VTUNE, or over %0d", CV_MAX);
                                $fatal(1);
                            end
                            cv_vtune[cv_points] = value;
                            cv_f[cv_points] = value2;
                            cv_points = cv_points + 1;
                        end
                        // Any other name is a note for the reader (the corner, the run): its line is skipped.
                        default: begin
                            c = $fgetc(fd);
                            while (c != "\n" && c != -1) c = $fgetc(fd);
                        end
                    endcase
                end
                c = $fgetc(fd);
            end
            $fclose(fd);
            if (seen != 8191 || cv_points < 2) begin
                $display("athermaltune_model: %0s lacks parameters (mask %0d of 8191, %0d cv points)", path,
                         seen, cv_points);
                $fatal(1);
            end
        end
    endtask

    // TIME STEP
    // Phase is exact for a frequency held over a step, and each DIV16 edge is placed inside its step, so
    // the step sets only how finely VDD and VTUNE are sampled and OUTP/OUTN are drawn.
    initial begin
        read_parameters;
        if (!$value$plusargs("model_step_ps=%f", step_ps)) step_ps = 10.0;
        phase = 0.0;
        running = 1'b0;
        div16 = 1'b0;
        outp = common_v;
        outn = common_v;
        frequency_hz = 0.0;
        capacitance = 0.0;
        ready = 1'b1;
    end

    // PHASE
    real alpha, next_phase, fraction;
    integer half_periods_before, half_periods_after;
    reg started = 1'b0;
    always begin
        wait (ready);
        #(step_ps);
        // The low-pass starts settled on the supply of the first step, as after a long power-up.
        if (!started) vdd_slow = vdd;
        started = 1'b1;
        alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * slow_corner_hz * step_ps * 1e-12);
        vdd_slow = vdd_slow + alpha * (vdd - vdd_slow);
        // An unknown enable or code holds the model still, as a low enable does.
        if (en === 1'b1 && ^band !== 1'bx) begin
            running = 1'b1;
            capacitance = tank_f(band, vtune, vdd, vdd_slow);
            frequency_hz = 1.0 / (2.0 * 3.14159265358979 * $sqrt(l_h * capacitance));
            next_phase = phase + frequency_hz * step_ps * 1e-12;
            // DIV16 toggles every 8 cycles
            half_periods_before = $rtoi(phase / 8.0);
            half_periods_after = $rtoi(next_phase / 8.0);
            if (half_periods_after != half_periods_before) begin
                fraction = (half_periods_after * 8.0 - phase) / (next_phase - phase);
                div16 <= #(fraction * step_ps) (half_periods_after % 2 == 1);
            end
            phase = next_phase;
            swing = amplitude_f(vdd, vdd_slow);
            outp = common_v + swing * $sin(2.0 * 3.14159265358979 * phase);
            outn = common_v - swing * $sin(2.0 * 3.14159265358979 * phase);
        end else begin
            running = 1'b0;
            frequency_hz = 0.0;
            phase = 0.0;
            div16 = 1'b0;
            outp = common_v;
            outn = common_v;
        end
    end
endmodule
