// Divider of the DCO: the lost-cycle 4/5 prescaler and the swallow counter, N = 4B + A,
// stepped once a pout edge as the transistor counters are. The prescaler samples mc at
// each pout edge and makes that pout period 5 DCO cycles when it is set. The counter
// holds L = floor(B/2) pout periods high and B - L low, and div falls half a pout period
// after the counter's half flag for an odd B; A swallow periods follow the div rising
// edge. sync clears it to the state at the start of the low half, so div rises at the
// (L + sync_extra_edges)-th pout edge after the release.
`timescale 1ps/1fs

module divider_model (
    input  logic       reached,
    input  real        frequency,
    input  logic [1:0] a,
    input  logic [3:0] b,
    input  logic       sync,
    output real        target,
    output logic       pout,
    output logic       div,
    output logic       divb,
    output int         errors
);

    `include "fit_reader.svh"

    real pout_delay, div_delay;
    int  sync_extra;

    // Counter state: d down count, h = div, g swallow count
    logic [2:0] d;
    logic       h;
    logic [1:0] g;
    logic       mc;
    int         released_edges;
    logic       counting;

    assign mc   = g != 2'd0;
    assign divb = ~div;

    initial begin
        errors     = 0;
        pout_delay = fit_value("pout_delay_ps");
        div_delay  = fit_value("div_delay_ps");
        sync_extra = $rtoi(fit_value("sync_extra_edges"));
        if (pout_delay < 0.0 || div_delay < 0.0 || sync_extra < 1 || sync_extra > 2) begin
            $display("model error: divider fit out of range");
            $fatal(1);
        end
        target   = 4.0;
        pout     = 1'b0;
        div      = 1'b0;
        d        = '0;
        h        = 1'b0;
        g        = '0;
        counting = 1'b0;
        released_edges = 0;
    end

    // sync holds every counter flop cleared
    always @(sync) begin
        if (sync !== 1'b0) begin
            d        = '0;
            h        = 1'b0;
            g        = '0;
            counting = 1'b0;
            div      <= #(div_delay) 1'b0;
        end else begin
            released_edges = 0;
        end
    end

    // One DCO edge that starts a pout period; the output's settling at time zero is none
    always @(reached) if ($realtime > 0.0) begin
        target = target + (mc ? 5.0 : 4.0);
        pout   <= #(pout_delay) 1'b1;
        if (frequency > 0.0)
            pout <= #(pout_delay + 2.0e12 / frequency) 1'b0;
        if (sync === 1'b0)
            step();
        else if (sync !== 1'b1) begin
            $display("model error: sync unknown at a pout edge at %0t", $realtime);
            errors++;
        end
    end

    task automatic step();
        logic       half_end, extra, load, swallow_load;
        logic [2:0] d_next;
        logic       h_next;
        logic [1:0] g_next;

        // XOR reduction: Icarus 13 gets $isunknown of a concatenation wrong
        if ((^{a, b}) === 1'bx) begin
            $display("model error: unknown divider code at %0t", $realtime);
            errors++;
            return;
        end
        if (b < 4'd4 || a > b) begin
            $display("model error: N = 4*%0d + %0d is outside the divider's range (A <= B, B >= 4) at %0t", b, a, $realtime);
            errors++;
        end

        // Release from sync: a second edge of latency, if the fit shows one, is spent before counting
        if (!counting) begin
            released_edges++;
            if (released_edges < sync_extra)
                return;
            counting = 1'b1;
        end

        half_end     = d == 3'd1;
        extra        = half_end && h && b[0];
        load         = (d == 3'd0 || d == 3'd1) && !extra;
        swallow_load = half_end && !h;
        d_next       = load ? b[3:1] : d - 3'd1;
        h_next       = half_end ? !h : h;
        g_next       = swallow_load ? a : (g == 2'd0 ? 2'd0 : g - 2'd1);

        // For an odd B div falls half a pout period after h does (h_late in the counter)
        d = d_next;
        g = g_next;
        if (h_next != h) begin
            h = h_next;
            if (!h_next && b[0] && frequency > 0.0)
                div <= #(div_delay + 2.0e12 / frequency) 1'b0;
            else
                div <= #(div_delay) h_next;
        end
    endtask

endmodule
