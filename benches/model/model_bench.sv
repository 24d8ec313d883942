// Closed loop of the logic (tileclock_logic) around the real-number models of the
// DCO, divider and detector. One case a run, chosen by +case=NAME; each prints one
// "result" line of key=value pairs that meas/model.py reads, and a line of model
// errors. Times are in ps (timescale), the reference period is 4 ns.
`timescale 1ps/1fs

module model_bench;

    localparam real PERIOD = 4000.0;

    // Reference: ref_pd rises at the reference edge, the logic runs on its inverse
    logic ref_pd = 1'b0;
    logic clk;
    real  next_rise = PERIOD / 2.0;
    real  pending_step = 0.0;
    real  last_ref_rise = -1.0e9;
    real  previous_ref_rise = -1.0e9;

    assign clk = ~ref_pd;

    // A step requested up to 1 ns before an edge moves that edge
    always begin
        #(next_rise - $realtime);
        ref_pd = 1'b1;
        previous_ref_rise = last_ref_rise;
        last_ref_rise = $realtime;
        #(PERIOD / 2.0);
        ref_pd = 1'b0;
        #(PERIOD / 2.0 - 1000.0);
        if (pending_step < -990.0) begin
            $display("model error: a reference step of %0.1f ps is too early to place", pending_step);
            $fatal(1);
        end
        next_rise = last_ref_rise + PERIOD + pending_step;
        pending_step = 0.0;
    end

    // Logic
    logic        rst_n = 1'b1;
    logic        early, pout;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic        dco_en, sync, lock, lol, cal_done, cal_fail, ratio_err, busy;
    logic [4:0]  band;
    logic [14:0] fine_t;
    logic [5:0]  fine_b;
    logic [1:0]  a;
    logic [3:0]  b;
    logic [2:0]  gear;
    logic [9:0]  fine;
    logic [3:0]  state;

    tileclock_logic logic_core (
        .clk,
        .pout,
        .rst_n,
        .early,
        .reg_write,
        .reg_address,
        .reg_write_data,
        .reg_read_data,
        .dco_en,
        .band,
        .fine_t,
        .fine_b,
        .a,
        .b,
        .sync,
        .lock,
        .lol,
        .cal_done,
        .cal_fail,
        .ratio_err,
        .busy,
        .gear,
        .fine,
        .state
    );

    // Models
    real  target, frequency;
    logic reached, div, divb;
    int   dco_errors, divider_errors, detector_errors;

    dco_model dco (
        .dco_en,
        .band,
        .fine_t,
        .fine_b,
        .target,
        .reached,
        .frequency,
        .errors (dco_errors)
    );

    divider_model divider (
        .reached,
        .frequency,
        .a,
        .b,
        .sync,
        .target,
        .pout,
        .div,
        .divb,
        .errors (divider_errors)
    );

    detector_model detector (
        .ref_pd,
        .div,
        .clk,
        .early,
        .errors (detector_errors)
    );

    // Registers
    localparam logic [3:0] CTRL = 4'h0, RATIO = 4'h1, STATUS = 4'h2, BAND = 4'h3, FINE = 4'h4, GEAR = 4'h5;
    localparam logic [3:0] FCOUNT = 4'h7, KCAL = 4'h8, CLEAR = 4'h9;
    localparam int BIAS_WAIT = 16;

    real write_time;

    // One user of the register port at a time: the case, the lol monitor and the override release
    bit bus = 1'b0;

    task automatic claim();
        while (bus)
            @(posedge clk);
        bus = 1'b1;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        claim();
        @(negedge clk);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(posedge clk);
        write_time = $realtime;
        #1;
        reg_write = 1'b0;
        bus       = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        claim();
        @(negedge clk);
        reg_address = address;
        #1;
        data = reg_read_data;
        bus  = 1'b0;
    endtask

    // Phase error: the divider's rising edge against the reference edge, read half a cycle later
    real  last_div_rise = -1.0e9;
    real  phase_error = 0.0;
    real  worst_error = 0.0;
    bit   watch_error = 1'b0;
    int   cycle = 0;

    always @(posedge div) last_div_rise = $realtime;

    always @(posedge clk) begin
        cycle++;
        phase_error = last_div_rise - last_ref_rise;
        if (phase_error > PERIOD / 2.0 || phase_error < -PERIOD / 2.0)
            phase_error = PERIOD / 2.0;
        if (watch_error && (phase_error > worst_error || -phase_error > worst_error))
            worst_error = phase_error < 0.0 ? -phase_error : phase_error;
    end

    // First divider edge after a sync release, against its reference edge
    real first_error = 0.0;
    bit  first_seen = 1'b0;

    always @(negedge sync) begin
        real divider_edge;
        @(posedge div);
        divider_edge = $realtime;
        // the nearer of the reference edges before and after it: the one after comes within a period
        #(PERIOD - 1.0);
        first_error = divider_edge - last_ref_rise;
        if ((divider_edge - previous_ref_rise) * (divider_edge - previous_ref_rise) < first_error * first_error)
            first_error = divider_edge - previous_ref_rise;
        first_seen = 1'b1;
    end

    // Decisions, gears, flags
    int   run = 0, longest_run = 0, up_shifts = 0, band_moves = 0, lol_count = 0, lock_drops = 0;
    logic previous_early = 1'b0;
    logic [2:0] previous_gear = 3'd0;
    logic [4:0] previous_band = 5'd0;
    bit   counting_moves = 1'b0;
    real  lock_rise = -1.0, lock_fall = -1.0;

    always @(posedge clk) begin
        #2;
        if (counting_moves) begin
            run = (early == previous_early) ? run + 1 : 1;
            if (run > longest_run)
                longest_run = run;
            // a run shifts one gear up; larger jumps are the sequencer's (resume gear, lol, restart)
            if (gear + 3'd1 == previous_gear && !lol)
                up_shifts++;
            if (band != previous_band)
                band_moves++;
        end
        previous_early = early;
        previous_gear  = gear;
        previous_band  = band;
    end

    // lol is sticky, so each one is counted and cleared, and the next shows again
    always @(posedge lol) begin
        lol_count++;
        claim();
        @(negedge clk);
        reg_write      = 1'b1;
        reg_address    = CLEAR;
        reg_write_data = 16'h0002;
        @(posedge clk);
        #1;
        reg_write = 1'b0;
        bus       = 1'b0;
    end

    // Band searches after the first lock: a recalibration
    int  searches = 0;
    bit  was_locked_once = 1'b0;
    logic [3:0] previous_state = '0;

    always @(posedge clk) begin
        #2;
        if (lock === 1'b1)
            was_locked_once = 1'b1;
        if (was_locked_once && state == 4'd2 && previous_state != 4'd2)
            searches++;
        previous_state = state;
    end

    // Resume of a ratio change: the gear it resumes at, the integrator one cycle later and
    // that integrator's distance from the code it locks at (fine steps)
    bit  watch_resume = 1'b0, resume_pending = 1'b0;
    int  resume_gear = -1;
    real resume_code = 0.0, resume_residual = 0.0;

    always @(posedge clk) begin
        #2;
        if (watch_resume) begin
            if (resume_pending) begin
                resume_code    = logic_core.integrator / 256.0;
                resume_pending = 1'b0;
            end
            if (logic_core.gear_set && (state == 4'd8 || state == 4'd9) && resume_gear < 0) begin
                resume_gear    = logic_core.gear_set_value;
                resume_pending = 1'b1;
            end
        end
    end

    // A band jump during a step of the walk
    bit  watch_jump = 1'b0, saw_jump = 1'b0;

    always @(posedge clk) begin
        #2;
        if (watch_jump && state == 4'd9)
            saw_jump = 1'b1;
    end

    // Unknown outputs once the logic is out of reset: every output port of the logic
    int  unknown_cycles = 0;
    bit  out_of_reset = 1'b0;

    always @(posedge clk) begin
        #2;
        if (out_of_reset && (^{dco_en, band, fine_t, fine_b, a, b, sync, lock, lol, cal_done, cal_fail, ratio_err,
                                busy, gear, fine, state, reg_read_data}) === 1'bx)
            unknown_cycles++;
    end

    always @(lock) begin
        if (lock === 1'b1)
            lock_rise = $realtime;
        else if (lock === 1'b0 && lock_rise >= 0.0) begin
            lock_fall = $realtime;
            lock_drops++;
        end
    end

    // A run in progress goes on being counted, as the logic counts it
    task automatic start_counting();
        longest_run    = 0;
        up_shifts      = 0;
        band_moves     = 0;
        lol_count      = 0;
        lock_drops     = 0;
        counting_moves = 1'b1;
    endtask

    // Waits
    task automatic wait_lock(input int limit, output real elapsed, input real since);
        int count;
        elapsed = -1.0;
        for (count = 0; count < limit; count++) begin
            @(posedge clk);
            #3;
            if (lock === 1'b1) begin
                elapsed = lock_rise - since;
                return;
            end
        end
    endtask

    task automatic wait_unlock(input int limit, output int cycles);
        int count;
        cycles = -1;
        for (count = 0; count < limit; count++) begin
            @(posedge clk);
            #3;
            if (lock !== 1'b1) begin
                cycles = count + 1;
                return;
            end
        end
    endtask

    // In lock for a whole stretch: lock held, no lol, the phase error bounded (no slipped cycle)
    // In lock for a whole stretch: lock held, no lol, the phase error bounded (no slipped cycle) and the DCO's
    // mean frequency N x 250 MHz
    real mean_error = 0.0;

    task automatic hold_lock(input int cycles, output bit held);
        int  count;
        real phase_start, time_start, ratio_now;
        held        = 1'b1;
        worst_error = 0.0;
        watch_error = 1'b1;
        phase_start = dco.phase_at($realtime);
        time_start  = $realtime;
        for (count = 0; count < cycles; count++) begin
            @(posedge clk);
            #3;
            if (lock !== 1'b1)
                held = 1'b0;
        end
        watch_error = 1'b0;
        ratio_now   = 4 * b + a;
        mean_error  = (dco.phase_at($realtime) - phase_start) / (($realtime - time_start) * 1.0e-12)
                      / (ratio_now * 1.0e12 / PERIOD) - 1.0;
        if (worst_error > 100.0 || mean_error > 2.0e-4 || mean_error < -2.0e-4)
            held = 1'b0;
    endtask

    task automatic reset();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        out_of_reset = 1'b1;
    endtask

    // Cases
    localparam int COLD_LIMIT = 1000;
    localparam int RELOCK_LIMIT = 500;
    localparam int HOLD = 64;

    // Start: a band search, or under override the codes from the registers at the start gear
    int  override = 0, band_preset = 16, fine_preset = 512, start_gear = 0, release_override = 1;
    real sync_shift = 0.0;
    real enable_time;

    task automatic start(input int ratio);
        logic [15:0] gears;
        write_register(RATIO, 16'(ratio));
        start_counting();
        if (override) begin
            read_register(GEAR, gears);
            write_register(GEAR, {gears[15:3], 3'(start_gear)});
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0008);
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0009);
            enable_time = write_time;
            write_register(BAND, 16'(band_preset));
            write_register(FINE, 16'(fine_preset));
        end else begin
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0001);
            enable_time = write_time;
        end
    endtask

    // After an override start the loop runs on without override once the divider is released
    always @(negedge sync) begin
        if (override && release_override) begin
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0001);
        end
    end

    // A reference step at the release puts the first divider edge off the reference edge
    always @(negedge sync) begin
        if (sync_shift != 0.0)
            pending_step = pending_step + sync_shift;
    end

    task automatic cold_start(input int ratio, output real elapsed, output bit held);
        start(ratio);
        wait_lock(COLD_LIMIT, elapsed, enable_time);
        held = 1'b0;
        if (elapsed >= 0.0)
            hold_lock(HOLD, held);
    endtask

    string name;
    int    ratio, to, kcal_offset, step_cycles, drop;
    real   step_ps, percent, elapsed, relock, scale, sync_shift_ps;
    int    second = 0, kcal_value = 0, kcal_band = 0, kcal_fine = 0;
    real   kcal_used = 0.0;
    bit    held, held_after;
    logic [15:0] value, code_before, code_after;

    function automatic string number(input real t);
        if (t < 0.0)
            return "none";
        return $sformatf("%0.1f", t / 1000.0);
    endfunction

    task automatic finish_case(input string result);
        $display("result case=%0s %0s first_error_ps=%0.1f cal_fail=%0d mean_error_ppm=%0.1f searches=%0d", name, result,
                 first_seen ? first_error : 1.0e6, cal_fail, mean_error * 1.0e6, searches);
        $display("model_errors = %0d", dco_errors + divider_errors + detector_errors);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            $display("model error: no +case=NAME");
            $fatal(1);
        end
        if (!$value$plusargs("ratio=%d", ratio))
            ratio = 28;
        if (!$value$plusargs("to=%d", to))
            to = ratio;
        if (!$value$plusargs("kcal_offset=%d", kcal_offset))
            kcal_offset = 0;
        if (!$value$plusargs("step_ps=%f", step_ps))
            step_ps = 0.0;
        if (!$value$plusargs("percent=%f", percent))
            percent = 0.0;
        if (!$value$plusargs("scale=%f", scale))
            scale = 1.0;
        void'($value$plusargs("override=%d", override));
        void'($value$plusargs("band=%d", band_preset));
        void'($value$plusargs("fine=%d", fine_preset));
        void'($value$plusargs("gear=%d", start_gear));
        void'($value$plusargs("release_override=%d", release_override));
        void'($value$plusargs("second=%d", second));
        void'($value$plusargs("kcal=%d", kcal_value));
        if ($value$plusargs("sync_shift_ps=%f", sync_shift_ps))
            sync_shift = sync_shift_ps;

        reset();
        if (scale != 1.0)
            dco.set_scale(scale);
        if (name == "agree") begin : agree
            // The loop bench's settling run, started alike: override at its band and fine code in low gear with
            // the DCO scaled to its start frequency, the first divider edge at its first phase error (through
            // +sync_shift_ps), the step four reference edges later. One line for each reference edge.
            real start_hz, divider_edge, first_edge, printed, first_lock;
            int  cycles, count;
            if (!$value$plusargs("start_hz=%f", start_hz) || start_hz <= 0.0 || !$value$plusargs("cycles=%d", cycles)) begin
                $display("model error: agree needs +start_hz=HZ and +cycles=N");
                $fatal(1);
            end
            dco.set_scale(start_hz / dco.code_frequency(band_preset, fine_preset));
            start(ratio);

            @(negedge sync);
            @(posedge div);
            divider_edge = $realtime;
            #(PERIOD / 2.0 + 1.0);
            first_edge = last_ref_rise;
            $display("agree first_ps=%0.4f", divider_edge - first_edge);
            $display("agree edge_ps=%0.4f error_ps=%0.4f", first_edge, divider_edge - first_edge);

            printed    = first_edge;
            first_lock = -1.0;
            for (count = 0; count < cycles; count++) begin
                @(posedge clk);
                #1;
                if (last_ref_rise > printed + PERIOD / 2.0) begin
                    $display("agree edge_ps=%0.4f error_ps=%0.4f", last_ref_rise, last_div_rise - last_ref_rise);
                    printed = last_ref_rise;
                end
                // the edge after this one is the fourth after the first
                if (last_ref_rise > first_edge + 2.5 * PERIOD && last_ref_rise < first_edge + 3.5 * PERIOD)
                    pending_step = step_ps;
                if (lock === 1'b1 && first_lock < 0.0)
                    first_lock = lock_rise;
            end
            $display("agree step_ps=%0.4f lock_ps=%0.4f", first_edge + 4.0 * PERIOD + step_ps, first_lock);
            $display("model_errors = %0d", dco_errors + divider_errors + detector_errors);
        end else if (name == "ratio_during_search" || name == "ratio_before_enable" || name == "watch" || name == "calfail")
            first_case();
        else begin
            cold_start(ratio, elapsed, held);
            run_case();
        end
        $finish;
    end

    // Cases that watch the start itself
    task automatic first_case();
        logic [15:0] count_value;
        int k;

        // RATIO written while disabled, then enable: lock at that ratio
        if (name == "ratio_before_enable") begin
            write_register(RATIO, 16'(second));
            repeat (3) @(posedge clk);
            cold_start(second, elapsed, held);
            finish_case($sformatf("ratio=%0d ns=%0s held=%0d b=%0d a=%0d lol=%0d unknown=%0d", second, number(elapsed),
                                  held, b, a, lol_count, unknown_cycles));
            return;
        end

        // RATIO written during the band search: the search restarts and locks at the new ratio
        if (name == "ratio_during_search") begin
            start(ratio);
            for (k = 0; k < 200 && state != 4'd2; k++)
                @(posedge clk);
            repeat (8) @(posedge clk);
            if (state != 4'd2) begin
                finish_case($sformatf("ratio=%0d second=%0d ns=none reason=no_search_state state=%0d", ratio, second, state));
                return;
            end
            write_register(RATIO, 16'(second));
            relock = write_time;
            wait_lock(COLD_LIMIT, elapsed, relock);
            held = 1'b0;
            if (elapsed >= 0.0)
                hold_lock(HOLD, held);
            finish_case($sformatf("ratio=%0d second=%0d ns=%0s held=%0d b=%0d a=%0d lol=%0d unknown=%0d", ratio, second,
                                  number(elapsed), held, b, a, lol_count, unknown_cycles));
            return;
        end

        // A start that must end in lock or in a flag within the limit, with no unknown output
        if (name == "watch" || name == "calfail") begin
            start(ratio);
            for (k = 0; k < COLD_LIMIT && lock !== 1'b1 && cal_fail !== 1'b1; k++)
                @(posedge clk);
            #3;
            elapsed = lock === 1'b1 ? lock_rise - enable_time : -1.0;
            held = 1'b0;
            if (lock === 1'b1)
                hold_lock(HOLD, held);
            read_register(FCOUNT, count_value);
            finish_case($sformatf("ratio=%0d ns=%0s held=%0d lol=%0d cycles=%0d unknown=%0d band_moves=%0d up_shifts=%0d fcount=%0d b=%0d",
                                  ratio, number(elapsed), held, lol_count, k, unknown_cycles, band_moves,
                                  up_shifts, count_value[8:0], b));
            return;
        end
    endtask

    task automatic run_case();
        if (name == "cold") begin
            finish_case($sformatf("ratio=%0d ns=%0s held=%0d up_shifts=%0d lol=%0d band_moves=%0d",
                                  ratio, number(elapsed), held, up_shifts, lol_count, band_moves));
            return;
        end

        if (elapsed < 0.0 || !held) begin
            if (name == "relock" || name == "ratio_during_relock" || name == "kcal_move")
                finish_case($sformatf("from=%0d to=%0d kcal_offset=%0d ns=none reason=no_lock_before_the_step", ratio, to,
                                      kcal_offset));
            else
                finish_case($sformatf("ratio=%0d step_ps=%0.0f percent=%0.2f ns=none reason=no_lock_before_the_step",
                                      ratio, step_ps, percent));
            return;
        end

        // One-ratio step (or any step) from lock, register write to lock detect
        if (name == "relock") begin
            if (kcal_offset != 0) begin
                read_register(KCAL, value);
                write_register(KCAL, value + 16'(kcal_offset));
                repeat (40) @(posedge clk);
            end
            // KCAL as the feed-forward uses it (2^22 over its reciprocal) and the codes it was
            // taken at, for its accuracy against the fitted surface
            kcal_used = 4194304.0 / logic_core.control.arithmetic.recip;
            kcal_band = band;
            kcal_fine = fine;
            start_counting();
            watch_resume = 1'b1;
            write_register(RATIO, 16'(to));
            relock = write_time;
            wait_unlock(8, drop);
            if (drop < 0) begin
                finish_case($sformatf("from=%0d to=%0d kcal_offset=%0d ns=none reason=lock_never_dropped", ratio, to, kcal_offset));
                return;
            end
            wait_lock(RELOCK_LIMIT, elapsed, relock);
            watch_resume = 1'b0;
            resume_residual = logic_core.integrator / 256.0 - resume_code;
            held = 1'b0;
            if (elapsed >= 0.0)
                hold_lock(HOLD, held);
            finish_case($sformatf({"from=%0d to=%0d kcal_offset=%0d ns=%0s held=%0d up_shifts=%0d lol=%0d band_moves=%0d ",
                                   "resume_gear=%0d residual_steps=%0.1f kcal=%0.2f kcal_band=%0d kcal_fine=%0d"},
                                  ratio, to, kcal_offset, number(elapsed), held, up_shifts, lol_count, band_moves,
                                  resume_gear, resume_residual, kcal_used, kcal_band, kcal_fine));
            return;
        end

        // A walk through the ratios, one step at a time, each RATIO write +gap cycles after lock rises: from
        // the start to the far end of the range (28 from 16 to 22, else 16) and back. One "step" line for
        // each step; a step is within a band when the fit puts its new frequency inside the guarded fine
        // range of the band held before the write.
        if (name == "walk") begin
            int  gap, steps, far, span, previous, next, band_before, fine_before, searches_before, refined_before;
            real target_hz, integrator_before;
            bit  in_band;
            if (!$value$plusargs("gap=%d", gap))
                gap = 75;
            far   = ratio <= 22 ? 28 : 16;
            span  = far > ratio ? far - ratio : ratio - far;
            steps = 0;
            repeat (gap - HOLD) @(posedge clk);
            for (int k = 0; k < 2 * span; k++) begin
                next              = k < span ? ratio + (far > ratio ? k + 1 : -k - 1)
                                             : far + (far > ratio ? span - k - 1 : k + 1 - span);
                previous          = logic_core.control.n;
                band_before       = band;
                fine_before       = fine;
                target_hz         = next * 1.0e12 / PERIOD;
                in_band           = dco.code_frequency(band_before, 32) * dco.scale <= target_hz
                                    && target_hz <= dco.code_frequency(band_before, 991) * dco.scale;
                integrator_before = logic_core.integrator / 256.0;
                searches_before   = searches;
                refined_before    = logic_core.control.arithmetic.refined;
                kcal_used         = 4194304.0 / logic_core.control.arithmetic.recip;
                start_counting();
                saw_jump     = 1'b0;
                watch_jump   = 1'b1;
                resume_gear  = -1;
                watch_resume = 1'b1;
                write_register(RATIO, 16'(next));
                relock = write_time;
                wait_unlock(8, drop);
                elapsed = -1.0;
                if (drop >= 0)
                    wait_lock(COLD_LIMIT, elapsed, relock);
                watch_resume = 1'b0;
                watch_jump   = 1'b0;
                resume_residual = logic_core.integrator / 256.0 - resume_code;
                held = 1'b0;
                if (elapsed >= 0.0)
                    hold_lock(gap, held);
                $display({"step from=%0d to=%0d ns=%0s held=%0d within=%0d jumped=%0d band_before=%0d band_after=%0d ",
                          "fine_before=%0d resume_gear=%0d up_shifts=%0d lol=%0d band_moves=%0d searches=%0d ",
                          "move_steps=%0.1f residual_steps=%0.1f kcal=%0.2f refined=%0d"},
                         previous, next, number(elapsed),
                         held, in_band, saw_jump, band_before, band, fine_before, resume_gear, up_shifts, lol_count,
                         band_moves, searches - searches_before, resume_code - integrator_before, resume_residual,
                         kcal_used, refined_before);
                steps++;
                if (!held)
                    break;
            end
            finish_case($sformatf("ratio=%0d gap=%0d steps=%0d", ratio, gap, steps));
            return;
        end

        // Reference phase step in lock (DR1): lock and lol through 200 cycles, the step
        // +step_delay cycles after the hold so that it meets the limit cycle at another phase
        if (name == "refstep") begin
            int step_delay;
            if (!$value$plusargs("step_delay=%d", step_delay))
                step_delay = 0;
            repeat (step_delay) @(posedge clk);
            start_counting();
            @(negedge clk);
            pending_step = step_ps;
            repeat (200) @(posedge clk);
            #3;
            finish_case($sformatf("ratio=%0d step_ps=%0.0f lock_drops=%0d lol=%0d longest_run=%0d up_shifts=%0d locked=%0d",
                                  ratio, step_ps, lock_drops, lol_count, longest_run, up_shifts, lock === 1'b1));
            return;
        end

        // DCO frequency step in lock (DR1): lock drops, then relocks without a band search
        if (name == "freqstep") begin
            start_counting();
            @(negedge clk);
            dco.set_scale(1.0 + percent / 100.0);
            relock = $realtime;
            wait_unlock(200, drop);
            elapsed = -1.0;
            if (drop >= 0)
                wait_lock(RELOCK_LIMIT, elapsed, relock);
            held = 1'b0;
            if (elapsed >= 0.0)
                hold_lock(HOLD, held);
            finish_case($sformatf("ratio=%0d percent=%0.2f drop_cycles=%0d ns=%0s held=%0d lol=%0d band_moves=%0d up_shifts=%0d",
                                  ratio, percent, drop, number(elapsed), held, lol_count, band_moves, up_shifts));
            return;
        end

        // Tracking in lock with injected noise (+dco_noise, +detector_noise, seeded files) or without: each
        // reference cycle's phase error, gear, decision and lock go to +trace
        if (name == "noise") begin
            string dco_path, detector_path, trace_path;
            int    cycles, trace, low_cycles, count;
            real   hz_per_code;
            logic [15:0] gears;
            if (!$value$plusargs("cycles=%d", cycles))
                cycles = 8192;
            if (!$value$plusargs("trace=%s", trace_path)) begin
                $display("model error: the noise case needs +trace=FILE");
                $fatal(1);
            end
            read_register(GEAR, gears);
            hz_per_code = dco.code_frequency(band, int'(fine) + (fine < 10'd1023 ? 1 : -1)) - dco.code_frequency(band, int'(fine));
            if (fine == 10'd1023)
                hz_per_code = -hz_per_code;
            if ($value$plusargs("dco_noise=%s", dco_path))
                dco.start_noise(dco_path);
            if ($value$plusargs("detector_noise=%s", detector_path))
                detector.start_noise(detector_path);
            trace = $fopen(trace_path, "w");
            if (trace == 0) begin
                $display("model error: cannot write %0s", trace_path);
                $fatal(1);
            end
            start_counting();
            low_cycles = 0;
            for (count = 0; count < cycles; count++) begin
                @(posedge clk);
                #3;
                $fdisplay(trace, "%0.5f %0d %0d %0d", phase_error, gear, early, lock);
                if (gear == 3'd5)
                    low_cycles++;
            end
            $fclose(trace);
            finish_case($sformatf({"ratio=%0d cycles=%0d lol=%0d lock_drops=%0d longest_run=%0d up_shifts=%0d ",
                                   "low_gear_cycles=%0d band=%0d fine=%0d hz_per_code=%0.1f frequency_hz=%0.1f ",
                                   "low_proportional=%0d low_integral=%0d fine_delay_ps=%0.2f"},
                                  ratio, cycles, lol_count, lock_drops, longest_run, up_shifts, low_cycles, band, fine,
                                  hz_per_code, dco.frequency, gears[7:4], gears[11:8], dco.fine_delay));
            return;
        end

        // From a calibrated lock: the integrator is loaded next to one rail (+rail=1 the top) and the DCO scaled
        // so that the band would need a code 2 % past that rail
        if (name == "railstep") begin
            real needed, edge_frequency, new_scale;
            int  rail;
            if (!$value$plusargs("rail=%d", rail))
                rail = 1;
            needed         = (4 * b + a) * 1.0e12 / PERIOD;
            edge_frequency = dco.code_frequency(band, rail ? 1023 : 0);
            new_scale      = needed / (edge_frequency * (rail ? 1.02 : 0.98));
            start_counting();
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0009);
            write_register(FINE, rail ? 16'd1010 : 16'd13);
            dco.set_scale(new_scale);
            write_register(CTRL, 16'(BIAS_WAIT << 8) | 16'h0001);
            relock = write_time;
            wait_unlock(200, drop);
            elapsed = -1.0;
            if (drop >= 0)
                wait_lock(RELOCK_LIMIT + 375, elapsed, relock);
            held = 1'b0;
            if (elapsed >= 0.0)
                hold_lock(HOLD, held);
            finish_case($sformatf("ratio=%0d rail=%0d scale=%0.5f drop_cycles=%0d ns=%0s held=%0d lol=%0d band_moves=%0d up_shifts=%0d",
                                  ratio, rail, new_scale, drop, number(elapsed), held, lol_count, band_moves, up_shifts));
            return;
        end

        // FCOUNT in lock: every window holds B pout periods a divider cycle
        if (name == "fcount_lock") begin
            repeat (40) @(posedge clk);
            read_register(FCOUNT, value);
            finish_case($sformatf("ratio=%0d ns=%0s held=%0d fcount=%0d b=%0d unknown=%0d", ratio, number(elapsed), held,
                                  value[8:0], b, unknown_cycles));
            return;
        end

        // A second RATIO write during the relock: lock at the latest ratio
        if (name == "ratio_during_relock") begin
            start_counting();
            write_register(RATIO, 16'(to));
            repeat (3) @(posedge clk);
            write_register(RATIO, 16'(second));
            relock = write_time;
            wait_lock(RELOCK_LIMIT + 125, elapsed, relock);
            held = 1'b0;
            if (elapsed >= 0.0)
                hold_lock(HOLD, held);
            finish_case($sformatf("from=%0d to=%0d second=%0d ns=%0s held=%0d b=%0d a=%0d lol=%0d unknown=%0d", ratio, to,
                                  second, number(elapsed), held, b, a, lol_count, unknown_cycles));
            return;
        end

        // Feed-forward move with KCAL forced: the integrator steps by dN * 16384 / KCAL in one cycle
        if (name == "kcal_move") begin
            int step, largest;
            // the reciprocal of KCAL takes a few cycles of division
            write_register(KCAL, 16'(kcal_value));
            repeat (40) @(posedge clk);
            read_register(FINE, code_before);
            write_register(RATIO, 16'(to));
            largest = 0;
            for (int k = 0; k < 6; k++) begin
                read_register(FINE, code_after);
                step = int'(code_after[9:0]) - int'(code_before[9:0]);
                if ((step < 0 ? -step : step) > (largest < 0 ? -largest : largest))
                    largest = step;
                code_before = code_after;
            end
            finish_case($sformatf("ratio=%0d to=%0d kcal=%0d move=%0d unknown=%0d", ratio, to, kcal_value, largest,
                                  unknown_cycles));
            return;
        end

        $display("model error: unknown case %0s", name);
        $fatal(1);
    endtask

    // A run that hangs ends here (+limit_us for the long tracking runs)
    initial begin
        real limit_us;
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = 40.0;
        #(limit_us * 1.0e6);
        $display("model error: the case ran past %0.0f us", limit_us);
        $fatal(1);
    end

endmodule
