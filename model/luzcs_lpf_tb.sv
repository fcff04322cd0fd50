// Runs of the LUZCS model, chosen by +mode

`timescale 1ns / 1fs

module luzcs_lpf_tb #(
    parameter        PARAMETER_FILE = "model.params",
    parameter real   TEMPERATURE    = 27.0,
    parameter real   STEP           = 1.0e-9
) ();

    localparam real PI  = 3.14159265358979323846;
    localparam real VCM = 1.2;

    real in = VCM;
    real out;
    logic [5:0] trim = 6'd32;
    logic en = 1'b1;
    logic fsel = 1'b0;

    luzcs_lpf #(
        .PARAMETER_FILE(PARAMETER_FILE),
        .TEMPERATURE(TEMPERATURE),
        .STEP(STEP),
        .VCM(VCM)
    ) dut (
        .in(in),
        .trim(trim),
        .en(en),
        .fsel(fsel),
        .out(out)
    );

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Phasor figures

    function automatic real phase_at(input real frequency);
        return dut.phase(frequency);
    endfunction

    function automatic real magnitude_at(input real frequency);
        return dut.gain(frequency);
    endfunction

    // First fall of the unwrapped phase through -90 degrees above 1 kHz, then bisection
    function automatic real phasor_f0;
        real low, high, middle, phase, previous, unwrapped, turn;

        low = 1.0e3;
        previous = phase_at(low);
        unwrapped = previous;
        turn = 0.0;
        high = low;
        while (unwrapped > -90.0) begin
            low = high;
            high = low * 1.01;
            if (high > 1.0e9)
                $fatal(1, "luzcs_lpf_tb: phase never reaches -90 degrees below 1 GHz");
            phase = phase_at(high);
            if (phase - previous > 180.0)
                turn -= 360.0;
            previous = phase;
            unwrapped = phase + turn;
        end

        // Within one 1% step the phase stays inside (-180, 0] degrees
        repeat (60) begin
            middle = $sqrt(low * high);
            if (phase_at(middle) > -90.0)
                low = middle;
            else
                high = middle;
        end
        return $sqrt(low * high);
    endfunction

    function automatic real phasor_q(input real f0);
        return magnitude_at(f0) / magnitude_at(10.0e3);
    endfunction

    // Time domain

    task automatic step_to(input real value);
        #(STEP * 1.0e9 / 2.0);
        in = value;
        #(STEP * 1.0e9 / 2.0);
    endtask

    // Phase of OUT against IN at a tone, read over whole periods after the start-up
    // transient has died away, as the trim reads it at its one tone
    task automatic tone_phase(input real frequency, inout real start, output real phase);
        real amplitude, time_now, in_sine, in_cosine, out_sine, out_cosine, angle;
        int settle_steps, measure_steps;

        amplitude = 10.0e-3;
        settle_steps = $rtoi(12.0 / frequency / STEP);
        measure_steps = $rtoi(10.0 / frequency / STEP + 0.5);
        in_sine = 0.0;
        in_cosine = 0.0;
        out_sine = 0.0;
        out_cosine = 0.0;

        for (int n = 0; n < settle_steps + measure_steps; n++) begin
            time_now = n * STEP;
            angle = start + 2.0 * PI * frequency * time_now;
            if (n >= settle_steps) begin
                in_sine += (in - VCM) * $sin(angle);
                in_cosine += (in - VCM) * $cos(angle);
                out_sine += (out - VCM) * $sin(angle);
                out_cosine += (out - VCM) * $cos(angle);
            end
            step_to(VCM + amplitude * $sin(start + 2.0 * PI * frequency * (time_now + STEP)));
        end
        start += 2.0 * PI * frequency * (settle_steps + measure_steps) * STEP;

        phase = ($atan2(out_cosine, out_sine) - $atan2(in_cosine, in_sine)) * 180.0 / PI;
        while (phase > 0.0)
            phase -= 360.0;
        while (phase <= -360.0)
            phase += 360.0;
    endtask

    // Secant search in log frequency from the trim's tone and a second tone 20% above,
    // both doubled with FSEL high
    task automatic tone_f0(output real f0);
        real low, high, phase_low, phase_high, next, start;

        start = 0.0;
        low = (fsel === 1'b1) ? 1.0e6 : 500.0e3;
        high = 1.2 * low;
        tone_phase(low, start, phase_low);
        tone_phase(high, start, phase_high);
        repeat (12) begin
            if (phase_high == phase_low)
                break;
            next = high * ((low / high) ** ((phase_high + 90.0) / (phase_high - phase_low)));
            if (next < 20.0e3 || next > 20.0e6)
                $fatal(1, "luzcs_lpf_tb: tone search left 20 kHz to 20 MHz");
            low = high;
            phase_low = phase_high;
            high = next;
            tone_phase(high, start, phase_high);
            if (magnitude(high / low - 1.0) < 1.0e-6)
                break;
        end
        if (magnitude(phase_high + 90.0) > 0.01)
            $fatal(1, "luzcs_lpf_tb: tone search ended %g degrees from -90", phase_high + 90.0);
        f0 = high;
    endtask

    // Largest deviation of OUT from a level over a number of steps
    task automatic deviation(input int steps, input real level, output real largest);
        largest = 0.0;
        repeat (steps) begin
            step_to(in);
            if (magnitude(out - level) > largest)
                largest = magnitude(out - level);
        end
    endtask

    // Buck current-sense signal: a triangle starting on a trough, about an average
    // that steps halfway through the run with a linear edge
    real common = 1.15, ripple_vpp = 0.2, step_size = 0.1, period = 500.0e-9, rise_time = 5.0e-9;

    function automatic real sense(input real time_now, input real duration, input bit with_ripple);
        real phase, triangle, rise;
        phase = time_now / period - $floor(time_now / period);
        triangle = (phase < 0.5) ? (4.0 * phase - 1.0) : (3.0 - 4.0 * phase);
        rise = (time_now - duration / 2.0) / rise_time;
        rise = (rise < 0.0) ? 0.0 : ((rise > 1.0) ? 1.0 : rise);
        return common + step_size * rise + (with_ripple ? ripple_vpp / 2.0 * triangle : 0.0);
    endfunction

    // Runs

    initial begin
        string mode, record;
        int code, fast, file, every, with_ripple;
        real f0, tone, start, stop, frequency, duration, early, late, final_level;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "luzcs_lpf_tb: no +mode");
        if (!$value$plusargs("code=%d", code))
            code = 32;
        if (code < 0 || code > 63)
            $fatal(1, "luzcs_lpf_tb: code %0d out of range 0 to 63", code);
        if (!$value$plusargs("fsel=%d", fast))
            fast = 0;
        if (fast != 0 && fast != 1)
            $fatal(1, "luzcs_lpf_tb: FSEL %0d is not 0 or 1", fast);
        trim = code;
        fsel = fast;
        #(STEP * 1.0e9 / 4.0);

        if (mode == "f0") begin
            // f0 by phasor and by tone search, and Q
            f0 = phasor_f0();
            $display("phasor_hz = %.6e", f0);
            $display("q = %.6f", phasor_q(f0));
            tone_f0(tone);
            $display("tone_hz = %.6e", tone);

        end else if (mode == "phasor") begin
            // f0 and Q by phasor alone
            f0 = phasor_f0();
            $display("phasor_hz = %.6e", f0);
            $display("q = %.6f", phasor_q(f0));

        end else if (mode == "law") begin
            // f0 and Q at every code
            for (int n = 0; n < 64; n++) begin
                trim = n;
                #(STEP * 1.0e9);
                f0 = phasor_f0();
                $display("code %0d f0_hz %.6e q %.6f tail1 %.6e gm1 %.6e gm2 %.6e", n, f0,
                         phasor_q(f0), dut.tail1, dut.gm1, dut.gm2);
            end

        end else if (mode == "response") begin
            // gain and phase from +start to +stop
            if (!$value$plusargs("start=%f", start))
                start = 1.0e3;
            if (!$value$plusargs("stop=%f", stop))
                stop = 100.0e6;
            if (start <= 0.0 || stop <= start)
                $fatal(1, "luzcs_lpf_tb: bad frequency range %g to %g", start, stop);
            $display("frequency magnitude_db phase_deg");
            for (frequency = start; frequency <= stop * 1.0001; frequency *= 10.0 ** 0.01)
                $display("%.6e %.6f %.6f", frequency, 20.0 * $log10(magnitude_at(frequency)),
                         phase_at(frequency));

        end else if (mode == "qsplit") begin
            report_q_split();

        end else if (mode == "wpsweep") begin
            report_wp_sweep();

        end else if (mode == "settle") begin
            // a 10 mV step for +duration
            if (!$value$plusargs("duration=%f", duration))
                $fatal(1, "luzcs_lpf_tb: settle needs +duration");
            final_level = VCM + 10.0e-3 * magnitude_at(1.0);
            step_to(VCM + 10.0e-3);
            deviation($rtoi(duration / STEP / 4.0), final_level, early);
            deviation($rtoi(duration / STEP / 4.0), final_level, early);
            deviation($rtoi(duration / STEP / 4.0), final_level, late);
            deviation($rtoi(duration / STEP / 4.0), final_level, late);
            $display("early_error_v = %.6e", early);
            $display("late_error_v = %.6e", late);

        end else if (mode == "wake") begin
            // EN low for 10 us with a 100 mV 100 kHz tone at IN, then high with IN at VCM
            // for +duration: the largest |OUT| while low, and the time from the edge to OUT
            // within 2 mV of its final value
            if (!$value$plusargs("duration=%f", duration))
                $fatal(1, "luzcs_lpf_tb: wake needs +duration");
            en = 1'b0;
            early = 0.0;
            for (int n = 0; n < $rtoi(10.0e-6 / STEP); n++) begin
                step_to(VCM + 0.1 * $sin(2.0 * PI * 100.0e3 * n * STEP));
                if (magnitude(out) > early)
                    early = magnitude(out);
            end
            step_to(VCM);
            en = 1'b1;
            final_level = VCM * magnitude_at(1.0);
            late = 0.0;
            for (int n = 1; n <= $rtoi(duration / STEP); n++) begin
                #(STEP * 1.0e9);
                if (magnitude(out - final_level) > 2.0e-3)
                    late = n * STEP;
            end
            if (late >= duration - 2.0 * STEP)
                $fatal(1, "luzcs_lpf_tb: OUT has not settled within +duration");
            $display("low_v = %.6e", early);
            $display("wake_s = %.6e", late);

        end else if (mode == "switch") begin
            // 10 mV at IN for +duration, then FSEL turned over: OUT's largest move in
            // the next +duration
            if (!$value$plusargs("duration=%f", duration))
                $fatal(1, "luzcs_lpf_tb: switch needs +duration");
            step_to(VCM + 10.0e-3);
            repeat ($rtoi(duration / STEP)) step_to(in);
            final_level = out;
            fsel = !fsel;
            deviation($rtoi(duration / STEP), final_level, late);
            $display("settled_v = %.9e", final_level - VCM);
            $display("move_v = %.6e", late);

        end else if (mode == "ripple") begin
            // the current-sense signal for +duration, into +record
            if (!$value$plusargs("duration=%f", duration))
                $fatal(1, "luzcs_lpf_tb: ripple needs +duration");
            if (!$value$plusargs("record=%s", record))
                $fatal(1, "luzcs_lpf_tb: ripple needs +record");
            if (!$value$plusargs("every=%d", every))
                every = 10;
            if (!$value$plusargs("with_ripple=%d", with_ripple))
                with_ripple = 1;
            void'($value$plusargs("common=%f", common));
            void'($value$plusargs("ripple_vpp=%f", ripple_vpp));
            void'($value$plusargs("step_size=%f", step_size));
            void'($value$plusargs("period=%f", period));
            void'($value$plusargs("rise_time=%f", rise_time));
            if (every < 1 || period <= 0.0 || rise_time <= 0.0)
                $fatal(1, "luzcs_lpf_tb: bad ripple settings");

            // 20 us at the first input level first, so that the run starts settled
            // as the transistor run starts from its operating point
            in = sense(0.0, duration, with_ripple);
            repeat ($rtoi(20.0e-6 / STEP)) step_to(in);
            file = $fopen(record, "w");
            if (file == 0)
                $fatal(1, "luzcs_lpf_tb: cannot write %s", record);
            $fdisplay(file, "time in out");
            for (longint n = 0; n * STEP <= duration + STEP / 2.0; n++) begin
                step_to(sense(n * STEP, duration, with_ripple));
                if (n % every == 0)
                    $fdisplay(file, "%.9e %.7f %.7f", n * STEP, in, out);
            end
            $fclose(file);

        end else begin
            $fatal(1, "luzcs_lpf_tb: unknown mode '%s'", mode);
        end
        $finish;
    end

    // Q with the ideal elements, then with each non-ideal part alone and all together
    task automatic report_q_split;
        set_parts(0, 0, 0, 0, 0);
        $display("q_ideal = %.6f", phasor_q(phasor_f0()));
        set_parts(1, 0, 0, 0, 0);
        $display("q_wp = %.6f", phasor_q(phasor_f0()));
        set_parts(0, 1, 0, 0, 0);
        $display("q_node = %.6f", phasor_q(phasor_f0()));
        set_parts(0, 0, 1, 0, 0);
        $display("q_go = %.6f", phasor_q(phasor_f0()));
        set_parts(0, 0, 0, 1, 0);
        $display("q_buffer = %.6f", phasor_q(phasor_f0()));
        set_parts(0, 0, 0, 0, 1);
        $display("q_tail = %.6f", phasor_q(phasor_f0()));
        set_parts(1, 1, 1, 1, 1);
        $display("q_all = %.6f", phasor_q(phasor_f0()));
    endtask

    // Largest gain from 10 kHz to 100 MHz: a 1% scan, then a ternary search about its best
    function automatic real peak;
        real best, low, high, left, right;

        best = 10.0e3;
        for (real frequency = 10.0e3; frequency < 100.0e6; frequency *= 1.01)
            if (magnitude_at(frequency) > magnitude_at(best))
                best = frequency;
        low = best / 1.01;
        high = best * 1.01;
        repeat (60) begin
            left = low + (high - low) / 3.0;
            right = high - (high - low) / 3.0;
            if (magnitude_at(left) < magnitude_at(right))
                low = left;
            else
                high = right;
        end
        return magnitude_at((low + high) / 2.0);
    endfunction

    // Routh-Hurwitz bound with equal poles, from the node capacitances as loaded
    task automatic report_wp_sweep;
        real bound, ratio, f0, passband;

        // The gate coupling of OTA1 goes to IN, which the loop sees as ground
        bound = 2.0 * dut.gm1 / (dut.c1 + dut.node1)
              - dut.gm2 / (2.0 * (dut.c2 + dut.node2 + dut.couple1));
        $display("bound_rad = %.6e", bound);
        $display("ratio q peaking_db");
        for (int n = 0; n <= 25; n++) begin
            ratio = (n < 24) ? 2.0 ** (6.0 - n / 4.0) : 1.1 - 0.05 * (n - 24);
            dut.configure(trim, fsel, TEMPERATURE);
            dut.wp1 = ratio * bound;
            dut.wp2 = ratio * bound;
            dut.build();
            f0 = phasor_f0();
            passband = magnitude_at(10.0e3);
            $display("%.4f %.6f %.6f", ratio, magnitude_at(f0) / passband, 20.0 * $log10(peak() / passband));
        end
    endtask

    task automatic set_parts(input bit pole, input bit node, input bit conductance, input bit buffer,
                             input bit tail);
        dut.configure(trim, fsel, TEMPERATURE);
        if (!pole) begin
            dut.wp1 = 0.0;
            dut.wp2 = 0.0;
        end
        if (!node) begin
            dut.node1 = 0.0;
            dut.node2 = 0.0;
            dut.couple1 = 0.0;
            dut.couple2 = 0.0;
        end
        if (!conductance) begin
            dut.go1 = 0.0;
            dut.go2 = 0.0;
        end
        if (!buffer)
            dut.wb = 0.0;
        if (!tail) begin
            dut.tail_return1 = 0.0;
            dut.tail_return2 = 0.0;
        end
        dut.build();
    endtask

endmodule
