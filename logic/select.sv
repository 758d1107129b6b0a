// Sagvane channel select

`timescale 1ns / 1ps

module sagvane_select #(
    parameter int CHANNELS = 4
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        enable,
    input  logic [$clog2(CHANNELS)-1:0] channel,
    output logic [CHANNELS-1:0]         sel,
    output logic                        refa,
    output logic                        refb
);

    // Build four or eight channels only
    if (CHANNELS != 4 && CHANNELS != 8) begin : count_check
        $error("sagvane_select: CHANNELS must be 4 or 8, not %0d", CHANNELS);
    end

    logic [CHANNELS-1:0] requested;
    logic [CHANNELS-1:0] selected;
    logic [CHANNELS-1:0] following;
    logic                moving;

    // Decode the request, nothing while disabled
    always_comb begin
        requested = '0;
        if (enable)
            requested[channel] = 1'b1;
    end

    // Open every switch for one clock before a new one closes
    always_comb begin
        if (selected == requested)
            following = selected;
        else if (selected != '0)
            following = '0;
        else
            following = requested;
    end

    assign moving = following != selected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            selected <= '0;
        else
            selected <= following;
    end

    assign sel = selected;

    // Swap the refresh phases every 64 clocks
    // The high phase falls at count 63 and the other rises at count 0. A
    // phase edge due on a clock edge where the selects change waits for the
    // next edge where they hold, and a rise also waits until both phases are
    // low, so a late fall delays the rise with it.
    logic [5:0] count;
    logic       fall_owed;
    logic       rise_owed;
    logic       next_b;
    logic       falling;
    logic       rising;

    assign falling = (fall_owed || count == 6'd63) && (refa || refb) && !moving;
    assign rising = (rise_owed || count == 6'd0) && !refa && !refb && !moving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 6'd0;
            fall_owed <= 1'b0;
            rise_owed <= 1'b0;
            next_b <= 1'b0;
            refa <= 1'b0;
            refb <= 1'b0;
        end else begin
            count <= count + 6'd1;
            fall_owed <= (fall_owed || count == 6'd63) && (refa || refb) && !falling;
            rise_owed <= (rise_owed || count == 6'd0) && !rising;
            if (falling) begin
                refa <= 1'b0;
                refb <= 1'b0;
            end else if (rising) begin
                refa <= !next_b;
                refb <= next_b;
                next_b <= !next_b;
            end
        end
    end

endmodule
