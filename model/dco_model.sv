// Real-number DCO. The frequency of each band is the quadratic through the fitted
// points at three fine codes, on a code axis where the binary LSB weighs
// w = 64/(63 + s) of a thermometer unit's 64th, so that every thermometer carry
// steps by the fitted carry step s in binary LSBs. After a code change it moves to
// the new value as a first-order lag behind a dead time, and after the enable it
// rises from zero with the bias start-up constant. The phase (in DCO cycles) is
// advanced by events: a user sets target and is told, by a toggle of reached, when
// the phase gets there.
// A bench can inject oscillator noise: a fractional frequency held for each tick,
// read from a file of seeded samples.
`timescale 1ps/1fs

module dco_model (
    input  logic        dco_en,
    input  logic [4:0]  band,
    input  logic [14:0] fine_t,
    input  logic [5:0]  fine_b,
    input  real         target,
    output logic        reached = 1'b0,
    output real         frequency,
    output int          errors
);

    `include "fit_reader.svh"

    localparam int BANDS = 32;

    // Fit
    real codes[3];
    real surface[BANDS][3];
    real fine_delay, fine_tau, band_delay, band_tau, bias_tau;
    real carry_step, binary_weight;
    real lowest, highest;

    // Scale on the whole surface: a frequency step applied from the bench
    real scale = 1.0;

    // Present segment: f(t) = settle + (start - settle) exp(-(t - t0) / tau)
    real t0, phase0, start_f, settle_f, tau;
    real bias_until;
    real when;
    bit  ready = 1'b0;
    event changed;

    // Position of a fine code on the DAC's current axis, scaled back to 0 to 1023:
    // x = (64 u + w b) 1023 / (960 + 63 w) for u thermometer units and binary value b
    function automatic real dac_position(input real fine_code);
        int units, binary;
        units  = int'($floor(fine_code / 64.0));
        binary = int'(fine_code) - 64 * units;
        return (64.0 * units + binary_weight * binary) * 1023.0 / (960.0 + 63.0 * binary_weight);
    endfunction

    function automatic real code_frequency(input int band_code, input int fine_code);
        real x, x0, x1, x2, l0, l1, l2;
        x  = dac_position(fine_code);
        x0 = dac_position(codes[0]);
        x1 = dac_position(codes[1]);
        x2 = dac_position(codes[2]);
        l0 = (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2));
        l1 = (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2));
        l2 = (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
        return l0 * surface[band_code][0] + l1 * surface[band_code][1] + l2 * surface[band_code][2];
    endfunction

    // Injected noise in Hz, constant over the present tick
    real noise_hz = 0.0;

    function automatic real clean_frequency_at(input real t);
        return settle_f + (start_f - settle_f) * $exp(-(t - t0) / tau);
    endfunction

    function automatic real frequency_at(input real t);
        return clean_frequency_at(t) + noise_hz;
    endfunction

    function automatic real phase_at(input real t);
        real dt;
        dt = t - t0;
        return phase0 + 1.0e-12 * (settle_f * dt + (start_f - settle_f) * tau * (1.0 - $exp(-dt / tau)) + noise_hz * dt);
    endfunction

    // Time at which the phase reaches p; the phase never falls, so Newton from below converges
    function automatic real time_at(input real p);
        real t, f, late;
        int  step;
        if (p <= phase_at($realtime))
            return $realtime;
        if (settle_f <= 0.0)
            return -1.0;
        t = $realtime;
        for (step = 0; step < 60; step++) begin
            f    = frequency_at(t) * 1.0e-12;
            late = p - phase_at(t);
            if (f <= 0.0)
                f = settle_f * 1.0e-12;
            t = t + late / f;
            if (late < 1.0e-9 && late > -1.0e-9)
                break;
        end
        return t;
    endfunction

    // Fit file
    task automatic load_fit();
        int    handle, count, index, band_code;
        string line, name;
        real   v0, v1, v2;
        handle = fit_open();
        count  = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle)) begin
                if ($sscanf(line, "%s %d %f %f %f", name, band_code, v0, v1, v2) == 5 && name == "band") begin
                    if (band_code < 0 || band_code >= BANDS) begin
                        $display("model error: band %0d in the fit file", band_code);
                        $fatal(1);
                    end
                    surface[band_code][0] = v0;
                    surface[band_code][1] = v1;
                    surface[band_code][2] = v2;
                    count++;
                end else if ($sscanf(line, "%s %f %f %f", name, v0, v1, v2) == 4 && name == "codes") begin
                    codes[0] = v0;
                    codes[1] = v1;
                    codes[2] = v2;
                end
            end
        end
        $fclose(handle);
        if (count != BANDS) begin
            $display("model error: the fit file holds %0d bands, %0d needed", count, BANDS);
            $fatal(1);
        end
        if (!(codes[0] == 0.0 && codes[0] < codes[1] && codes[1] < codes[2] && codes[2] == 1023.0)) begin
            $display("model error: the fit's fine codes must run from 0 to 1023");
            $fatal(1);
        end
        fine_delay = fit_value("fine_delay_ps");
        fine_tau   = fit_value("fine_tau_ps");
        band_delay = fit_value("band_delay_ps");
        band_tau   = fit_value("band_tau_ps");
        bias_tau   = fit_value("bias_tau_ps");
        carry_step = fit_value("carry_step_lsb");
        // a carry step of -63 LSB or below leaves the binary cells no finite weight
        if (!(carry_step > -63.0 && carry_step < 64.0)) begin
            $display("model error: carry step %0.3f LSB is outside -63 to 64", carry_step);
            $fatal(1);
        end
        binary_weight = 64.0 / (63.0 + carry_step);
        if (fine_tau <= 0.0 || band_tau <= 0.0 || bias_tau <= 0.0 || fine_delay < 0.0 || band_delay < 0.0) begin
            $display("model error: lag constants must be positive");
            $fatal(1);
        end

        // Each band rises with the fine code, and the quadratic keeps inside its end points
        lowest  = surface[0][0];
        highest = surface[0][0];
        for (index = 0; index < BANDS; index++) begin
            if (!(surface[index][0] > 0.0 && surface[index][0] < surface[index][1]
                  && surface[index][1] < surface[index][2])) begin
                $display("model error: band %0d does not rise with the fine code", index);
                $fatal(1);
            end
            if (2.0 * surface[index][1] < surface[index][0] + surface[index][2] - 0.5 * (surface[index][2] - surface[index][0])
                || 2.0 * surface[index][1] > surface[index][0] + surface[index][2] + 0.5 * (surface[index][2] - surface[index][0])) begin
                $display("model error: band %0d bends too far for a monotone quadratic", index);
                $fatal(1);
            end
            if (surface[index][0] < lowest)
                lowest = surface[index][0];
            if (surface[index][2] > highest)
                highest = surface[index][2];
        end
    endtask

    // Codes
    function automatic int fine_code();
        int units, unit;
        units = 0;
        for (unit = 0; unit < 15; unit++)
            units += fine_t[unit];
        return 64 * units + fine_b;
    endfunction

    function automatic bit thermometer_ok();
        int unit;
        for (unit = 1; unit < 15; unit++)
            if (fine_t[unit] && !fine_t[unit - 1])
                return 1'b0;
        return 1'b1;
    endfunction

    // New segment from now: continuous phase and frequency, new end point and time constant
    task automatic retarget(input real goal, input real constant);
        real now;
        now      = $realtime;
        phase0   = phase_at(now);
        start_f  = clean_frequency_at(now);
        t0       = now;
        settle_f = goal;
        tau      = constant;
        frequency = goal;
        ->changed;
    endtask

    // Codes as they have landed at the ring
    logic [4:0]  band_landed = '0;
    logic [20:0] fine_landed = '0;
    logic [4:0]  band_of_segment = '0;

    function automatic real goal_frequency();
        real f;
        int  units, unit;
        if (dco_en !== 1'b1)
            return 0.0;
        units = 0;
        for (unit = 0; unit < 15; unit++)
            units += fine_landed[6 + unit];
        f = code_frequency(band_landed, 64 * units + fine_landed[5:0]);
        if (f < lowest * (1.0 - 1.0e-9) || f > highest * (1.0 + 1.0e-9)) begin
            $display("model error: %0.4f GHz lies outside the fitted surface at %0t", f * 1.0e-9, $realtime);
            errors++;
        end
        return scale * f;
    endfunction

    initial begin
        errors     = 0;
        load_fit();
        t0         = 0.0;
        phase0     = 0.0;
        start_f    = 0.0;
        settle_f   = 0.0;
        tau        = fine_tau;
        bias_until = 0.0;
        frequency  = 0.0;
        ready      = 1'b1;
    end

    // Checks on the codes
    // Icarus 13 returns 1 for $isunknown of some concatenations, so unknown bits are found by XOR reduction
    always @(band, fine_t, fine_b, dco_en) begin
        if ((^{dco_en, band, fine_t, fine_b}) === 1'bx) begin
            if ($realtime > 0.0) begin
                $display("model error: unknown DCO code at %0t", $realtime);
                errors++;
            end
        end else if (!thermometer_ok()) begin
            $display("model error: fine_t %b is no thermometer code at %0t", fine_t, $realtime);
            errors++;
        end
    end

    // Bias start-up from the enable; a code change while the bias settles follows the bias
    always @(dco_en) begin
        if (dco_en === 1'b1) begin
            bias_until = $realtime + 5.0 * bias_tau;
            retarget(goal_frequency(), bias_tau);
        end else if (dco_en === 1'b0) begin
            retarget(0.0, fine_tau);
        end
    end

    // Code changes land after the dead time of their drivers
    always @(band)
        if ((^(band)) !== 1'bx)
            band_landed <= #(band_delay) band;

    always @(fine_t, fine_b)
        if ((^({fine_t, fine_b})) !== 1'bx)
            fine_landed <= #(fine_delay) {fine_t, fine_b};

    always @(band_landed, fine_landed) begin
        if (dco_en === 1'b1 && $realtime > 0.0) begin
            if ($realtime < bias_until)
                retarget(goal_frequency(), bias_tau);
            else
                retarget(goal_frequency(), band_landed != band_of_segment ? band_tau : fine_tau);
            band_of_segment = band_landed;
        end
    end

    // Frequency step of the bench: the present segment moves with the surface
    task automatic set_scale(input real new_scale);
        scale = new_scale;
        retarget(goal_frequency(), fine_tau);
    endtask

    // Noise: one fractional frequency a tick from the file's second line on (the first holds the tick in ps);
    // a file that runs out ends the run, because the rest of it would be noiseless
    int  noise_file = 0;
    real noise_tick = 0.0;

    task automatic start_noise(input string path);
        noise_file = $fopen(path, "r");
        if (noise_file == 0 || $fscanf(noise_file, "tick_ps %f\n", noise_tick) != 1 || noise_tick <= 0.0) begin
            $display("model error: no oscillator noise in %0s", path);
            $fatal(1);
        end
    endtask

    always begin
        real fraction, now;
        wait (noise_file != 0);
        if ($fscanf(noise_file, "%f\n", fraction) != 1) begin
            $display("model error: the oscillator noise ran out at %0t", $realtime);
            $fatal(1);
        end
        now      = $realtime;
        phase0   = phase_at(now);
        start_f  = clean_frequency_at(now);
        t0       = now;
        noise_hz = fraction * settle_f;
        ->changed;
        #(noise_tick);
    end

    // Phase events: toggle reached when the phase gets to target, recomputed on every change
    always begin
        wait (ready);
        when = time_at(target);
        // closer than the time resolution counts as now, or the wait below would spin at one instant
        if (when >= 0.0 && when < $realtime + 0.002) begin
            reached = !reached;
            @(target, changed);
        end else begin
            fork : waiting
                begin
                    if (when < 0.0)
                        @(changed);
                    else
                        #(when - $realtime);
                end
                @(target, changed);
            join_any
            disable waiting;
        end
    end

endmodule
