// Register block on ref_logic: writes take effect at the clock edge, reads are
// combinational. The reset values of the control fields come from the straps.

module register_block #(
    parameter bit       RESET_ENABLE     = 1'b0,
    parameter bit       RESET_OVERRIDE   = 1'b0,
    parameter int       RESET_RATIO      = 28,
    parameter int       RESET_START_GEAR = 0,
    parameter int       RESET_BIAS_WAIT  = 16,
    parameter int       RESET_KCAL       = 28,
    parameter int       LOW_PROPORTIONAL = 7,
    parameter int       LOW_INTEGRAL     = 2,
    parameter int       EARLY_TOLERANCE  = 4,
    parameter int       COUNT_TOLERANCE  = 1,
    parameter int       LOCK_WINDOWS     = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    // Control
    output logic        enable,
    output logic        restart,
    output logic        hold,
    output logic        override,
    output logic [7:0]  bias_wait,
    output logic [5:0]  ratio,
    output logic        ratio_write,
    output logic        band_write,
    output logic        fine_write,
    output logic [2:0]  start_gear,
    output logic [3:0]  low_proportional,
    output logic [3:0]  low_integral,
    output logic [3:0]  early_tolerance,
    output logic [3:0]  count_tolerance,
    output logic [2:0]  lock_windows,
    output logic        kcal_write,
    output logic [15:0] written,

    // Status
    input  logic        lock,
    input  logic        lol_event,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic [3:0]  state,
    input  logic [2:0]  gear,
    input  logic [4:0]  band,
    input  logic [9:0]  fine,
    input  logic [8:0]  fcount,
    input  logic [8:0]  kcal,
    output logic        lol,
    output logic        ratio_err,
    output logic        lockcfg_err
);

    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] RATIO   = 4'h1;
    localparam logic [3:0] STATUS  = 4'h2;
    localparam logic [3:0] BAND    = 4'h3;
    localparam logic [3:0] FINE    = 4'h4;
    localparam logic [3:0] GEAR    = 4'h5;
    localparam logic [3:0] LOCKCFG = 4'h6;
    localparam logic [3:0] FCOUNT  = 4'h7;
    localparam logic [3:0] KCAL    = 4'h8;
    localparam logic [3:0] CLEAR   = 4'h9;

    localparam logic [5:0] N_RESET          = RESET_RATIO;
    localparam logic [2:0] GEAR_RESET       = RESET_START_GEAR;
    localparam logic [7:0] BIAS_RESET       = RESET_BIAS_WAIT;
    localparam logic [3:0] PROPORTIONAL_RST = LOW_PROPORTIONAL;
    localparam logic [3:0] INTEGRAL_RST     = LOW_INTEGRAL;
    localparam logic [3:0] EARLY_RST        = EARLY_TOLERANCE;
    localparam logic [3:0] COUNT_RST        = COUNT_TOLERANCE;
    localparam logic [2:0] WINDOWS_RST      = LOCK_WINDOWS;

    logic write_ctrl, write_ratio, ratio_in_range, write_lockcfg, lockcfg_safe;

    assign write_ctrl     = reg_write && reg_address == CTRL;
    assign write_ratio    = reg_write && reg_address == RATIO;
    assign ratio_in_range = reg_write_data[15:6] == 10'd0 && reg_write_data[5:0] >= 6'd16
                            && reg_write_data[5:0] <= 6'd28;

    // Fewer than two windows, an early tolerance of 8 or more or a count tolerance
    // above 1 would let lock assert at a wrong frequency
    assign write_lockcfg = reg_write && reg_address == LOCKCFG;
    assign lockcfg_safe  = reg_write_data[3:0] < 4'd8 && reg_write_data[7:4] <= 4'd1 && reg_write_data[10:8] >= 3'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= RESET_ENABLE;
            restart          <= 1'b0;
            hold             <= 1'b0;
            override         <= RESET_OVERRIDE;
            bias_wait        <= BIAS_RESET;
            ratio            <= N_RESET;
            ratio_write      <= 1'b0;
            band_write       <= 1'b0;
            fine_write       <= 1'b0;
            start_gear       <= GEAR_RESET;
            low_proportional <= PROPORTIONAL_RST;
            low_integral     <= INTEGRAL_RST;
            early_tolerance  <= EARLY_RST;
            count_tolerance  <= COUNT_RST;
            lock_windows     <= WINDOWS_RST;
            kcal_write       <= 1'b0;
            lol              <= 1'b0;
            ratio_err        <= 1'b0;
            lockcfg_err      <= 1'b0;
        end else begin
            restart     <= write_ctrl && reg_write_data[1];
            ratio_write <= write_ratio && ratio_in_range;
            band_write  <= reg_write && reg_address == BAND && override;
            fine_write  <= reg_write && reg_address == FINE && override;
            kcal_write  <= reg_write && reg_address == KCAL;

            if (write_ctrl) begin
                enable    <= reg_write_data[0];
                hold      <= reg_write_data[2];
                override  <= reg_write_data[3];
                bias_wait <= reg_write_data[15:8];
            end

            // A ratio outside 16 to 28 is refused and N kept
            if (write_ratio) begin
                if (ratio_in_range)
                    ratio <= reg_write_data[5:0];
                else
                    ratio_err <= 1'b1;
            end

            if (reg_write && reg_address == GEAR) begin
                start_gear       <= reg_write_data[2:0];
                low_proportional <= reg_write_data[7:4];
                low_integral     <= reg_write_data[11:8];
            end

            // A setting that allows a wrong lock is refused and changes nothing
            if (write_lockcfg) begin
                if (lockcfg_safe) begin
                    early_tolerance <= reg_write_data[3:0];
                    count_tolerance <= reg_write_data[7:4];
                    lock_windows    <= reg_write_data[10:8];
                end else begin
                    lockcfg_err <= 1'b1;
                end
            end

            // Sticky flags: an event in the same cycle wins over a clear
            if (lol_event)
                lol <= 1'b1;
            else if (reg_write && reg_address == CLEAR && reg_write_data[1])
                lol <= 1'b0;
            if (reg_write && reg_address == CLEAR && reg_write_data[4] && !(write_ratio && !ratio_in_range))
                ratio_err <= 1'b0;
            if (reg_write && reg_address == CLEAR && reg_write_data[5] && !(write_lockcfg && !lockcfg_safe))
                lockcfg_err <= 1'b0;
        end
    end

    // The written value, held for the strobes above
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            written <= '0;
        else if (reg_write)
            written <= reg_write_data;
    end

    always_comb begin
        case (reg_address)
            CTRL:    reg_read_data = {bias_wait, 4'd0, override, hold, 1'b0, enable};
            RATIO:   reg_read_data = {10'd0, ratio};
            STATUS:  reg_read_data = {1'b0, gear, state, 1'b0, lockcfg_err, busy, ratio_err, cal_fail, cal_done, lol, lock};
            BAND:    reg_read_data = {11'd0, band};
            FINE:    reg_read_data = {6'd0, fine};
            GEAR:    reg_read_data = {4'd0, low_integral, low_proportional, 1'b0, start_gear};
            LOCKCFG: reg_read_data = {5'd0, lock_windows, count_tolerance, early_tolerance};
            FCOUNT:  reg_read_data = {7'd0, fcount};
            KCAL:    reg_read_data = {7'd0, kcal};
            default: reg_read_data = '0;
        endcase
    end

endmodule
