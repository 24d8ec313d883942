// Band search of a calibration. A binary search over the five band bits counts pout
// at mid fine with A = 0 (M = 32 for the first decision, 16 for the next two, 32 for
// the last two) and stores every count with its band as a value at M = 64. The band
// above the result, or the result itself, is then counted once if it never was, and
// the band whose count lies nearer the target is taken with its own count and the
// farthest stored count.

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        searching,
    input  logic        neighbour,
    input  logic [5:0]  n,
    input  logic [4:0]  band,
    input  logic [8:0]  count,
    input  logic        result,
    input  logic        idle,
    input  logic [6:0]  length,

    output logic        band_take,
    output logic [4:0]  band_value,
    output logic        open,
    output logic [6:0]  open_length,
    output logic        search_done,
    output logic        chosen,
    output logic        chosen_top,
    output logic        top,
    output logic [10:0] mid_value,
    output logic [10:0] other_value,
    output logic [10:0] far_value,
    output logic [4:0]  far_distance
);

    logic [2:0]  bit_index, bit_index_next;
    logic [4:0]  found, found_next;
    logic [5:0]  entry_valid, entry_valid_next;
    logic [5:0][4:0]  entry_band;
    logic [5:0][10:0] entry_value;
    logic [2:0]  entries, entries_next;
    logic        store;
    logic [10:0] store_value;
    logic [10:0] other_value_next, far_value_next, mid_value_next;
    logic        top_next;
    logic [4:0]  far_distance_next;

    // Lookup of a stored count
    function automatic logic [11:0] stored(input logic [4:0] which, input logic [5:0] valid,
                                           input logic [5:0][4:0] bands, input logic [5:0][10:0] values);
        logic [11:0] hit;
        hit = '0;
        for (int i = 0; i < 6; i++)
            if (valid[i] && bands[i] == which)
                hit = {1'b1, values[i]};
        stored = hit;
    endfunction

    // The stored count farthest from a band, with its distance
    function automatic logic [15:0] farthest(input logic [4:0] from, input logic [5:0] valid,
                                             input logic [5:0][4:0] bands, input logic [5:0][10:0] values);
        logic [4:0] distance;
        farthest = '0;
        for (int i = 0; i < 6; i++) begin
            distance = bands[i] > from ? bands[i] - from : from - bands[i];
            if (valid[i] && distance > farthest[15:11])
                farthest = {distance, values[i]};
        end
    endfunction

    logic [8:0]  target_16, target_32;
    logic [10:0] target_64;
    logic [11:0] lookup_low, lookup_high, lookup_below;
    logic [10:0] distance_low, distance_high;
    logic        below;

    always_comb begin
        target_16 = {1'b0, n, 2'b00};
        target_32 = {n, 3'b000};
        target_64 = {1'b0, n, 4'b0000};
        below     = count < (length == 7'd16 ? target_16 : target_32);

        lookup_low    = stored(found, entry_valid, entry_band, entry_value);
        lookup_high   = stored(found + 5'd1, entry_valid, entry_band, entry_value);
        lookup_below  = stored(found - 5'd1, entry_valid, entry_band, entry_value);
        distance_low  = lookup_low[10:0] > target_64 ? lookup_low[10:0] - target_64 : target_64 - lookup_low[10:0];
        distance_high = lookup_high[10:0] > target_64 ? lookup_high[10:0] - target_64 : target_64 - lookup_high[10:0];
    end

    always_comb begin
        bit_index_next    = bit_index;
        found_next        = found;
        entry_valid_next  = entry_valid;
        entries_next      = entries;
        other_value_next  = other_value;
        mid_value_next    = mid_value;
        top_next          = top;
        chosen_top        = 1'b0;
        far_value_next    = far_value;
        far_distance_next = far_distance;
        store             = 1'b0;
        store_value       = '0;
        band_take         = 1'b0;
        band_value        = band;
        open              = 1'b0;
        open_length       = 7'd16;
        search_done       = 1'b0;
        chosen            = 1'b0;

        // Binary search, one bit a count
        if (searching && result) begin
            store       = 1'b1;
            store_value = length == 7'd16 ? {count, 2'b00} : {1'b0, count, 1'b0};
            if (below)
                found_next = band;
            if (bit_index == 3'd0) begin
                search_done = 1'b1;
            end else begin
                bit_index_next = bit_index - 3'd1;
                band_take      = 1'b1;
                band_value     = (below ? band : found) | (5'd1 << (bit_index - 3'd1));
                open           = 1'b1;
                open_length    = bit_index - 3'd1 >= 3'd2 ? 7'd16 : 7'd32;
            end
        end

        // The band above the search's result or the result itself is counted once
        // if it never was, then the one nearer the target is taken
        if (neighbour) begin
            if (result) begin
                store       = 1'b1;
                store_value = {1'b0, count, 1'b0};
            end else if (idle) begin
                band_take = 1'b1;
                open      = 1'b1;
                if (found == 5'd31 || (lookup_low[11] && lookup_high[11])) begin
                    if (found == 5'd31 || distance_low <= distance_high) begin
                        other_value_next = found == 5'd31 ? lookup_below[10:0] : lookup_high[10:0];
                        mid_value_next   = lookup_low[10:0];
                        band_value       = found;
                    end else begin
                        other_value_next = lookup_low[10:0];
                        mid_value_next   = lookup_high[10:0];
                        band_value       = found + 5'd1;
                    end

                    // The KCAL count goes to the fine rail on the far side of the code
                    // that the mid count predicts, so the lock code lies far from it
                    chosen_top = target_64 < mid_value_next;
                    top_next   = chosen_top;
                    {far_distance_next, far_value_next} = farthest(band_value, entry_valid, entry_band, entry_value);
                    chosen      = 1'b1;
                    open_length = 7'd64;
                end else begin
                    band_value  = lookup_low[11] ? found + 5'd1 : found;
                    open_length = 7'd32;
                end
            end
        end

        if (start) begin
            found_next       = '0;
            bit_index_next   = 3'd4;
            entry_valid_next = '0;
            entries_next     = '0;
        end

        // Stored counts
        if (store) begin
            entry_valid_next = entry_valid | (6'd1 << entries);
            entries_next     = entries + 3'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index    <= 3'd4;
            found        <= '0;
            entry_valid  <= '0;
            entries      <= '0;
            other_value  <= '0;
            mid_value    <= '0;
            top          <= 1'b0;
            far_value    <= '0;
            far_distance <= '0;
            entry_band   <= '0;
            entry_value  <= '0;
        end else begin
            bit_index    <= bit_index_next;
            found        <= found_next;
            entry_valid  <= entry_valid_next;
            entries      <= entries_next;
            other_value  <= other_value_next;
            mid_value    <= mid_value_next;
            top          <= top_next;
            far_value    <= far_value_next;
            far_distance <= far_distance_next;
            if (store) begin
                entry_band[entries]  <= band;
                entry_value[entries] <= store_value;
            end
        end
    end

endmodule
