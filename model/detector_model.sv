// Bang-bang detector: at each rising edge of ref_pd it reads early when div rose more than
// the fitted offset ahead of the edge, and the output moves resolve_ps after the edge. The
// flip point moves by the fitted hysteresis towards the previous decision's side. A bench
// can add the detector's input noise, one seeded sample (ps) a decision from a file.
`timescale 1ps/1fs

module detector_model (
    input  logic ref_pd,
    input  logic div,
    input  logic clk,
    output logic early,
    output int   errors
);

    `include "fit_reader.svh"

    real offset, hysteresis, resolve, window;
    real rises[$], falls[$];
    int  decisions;
    bit  counted = 1'b0;
    logic previous;

    initial begin
        errors     = 0;
        decisions  = 0;
        previous   = 1'b0;
        early      = 1'b0;
        offset     = fit_value("detector_offset_ps");
        hysteresis = fit_value("detector_hysteresis_ps");
        resolve    = fit_value("detector_resolve_ps");
        window     = (offset < 0.0 ? -offset : offset) + (hysteresis < 0.0 ? -hysteresis : hysteresis) + 1.0;
        if (resolve < window || resolve > 1500.0 || window > 100.0) begin
            $display("model error: detector fit out of range (offset %0.2f ps, hysteresis %0.2f ps, resolve %0.1f ps)",
                     offset, hysteresis, resolve);
            $fatal(1);
        end
    end

    // Edge history of div
    always @(posedge div) begin
        rises.push_back($realtime);
        if (rises.size() > 4)
            void'(rises.pop_front());
    end

    always @(negedge div) begin
        falls.push_back($realtime);
        if (falls.size() > 4)
            void'(falls.pop_front());
    end

    function automatic logic div_at(input real t);
        real last_rise, last_fall;
        last_rise = -1.0e30;
        last_fall = -1.0e30;
        foreach (rises[k])
            if (rises[k] <= t)
                last_rise = rises[k];
        foreach (falls[k])
            if (falls[k] <= t)
                last_fall = falls[k];
        return last_rise > last_fall;
    endfunction

    int noise_file = 0;

    task automatic start_noise(input string path);
        noise_file = $fopen(path, "r");
        if (noise_file == 0) begin
            $display("model error: no detector noise in %0s", path);
            $fatal(1);
        end
    endtask

    function automatic real noise_sample();
        real sample;
        if (noise_file == 0)
            return 0.0;
        if ($fscanf(noise_file, "%f\n", sample) != 1) begin
            $display("model error: the detector noise ran out at %0t", $realtime);
            $fatal(1);
        end
        return sample;
    endfunction

    // Decision: the div level at the edge less the flip point, read once the window has passed
    always @(posedge ref_pd) begin
        real edge_time, flip, wait_for;
        logic decision;
        edge_time = $realtime;
        flip      = offset + (previous ? hysteresis : -hysteresis) + noise_sample();
        wait_for  = (flip < 0.0 ? -flip : flip) + 1.0;
        if (wait_for < window)
            wait_for = window;
        if (wait_for > resolve) begin
            $display("model error: a detector flip point of %0.2f ps lies beyond the resolve time", flip);
            $fatal(1);
        end
        decisions++;
        #(wait_for);
        decision = div_at(edge_time - flip);
        previous = decision;
        #(resolve - wait_for);
        early = decision;
    end

    // The logic takes one decision a reference cycle
    always @(posedge clk) begin
        if (decisions != 1 && counted) begin
            $display("model error: %0d detector decisions in one logic cycle at %0t", decisions, $realtime);
            errors++;
        end
        decisions = 0;
        counted   = 1'b1;
    end

endmodule
