// MUDIF wake sequencer

`timescale 1ns/1ps

module mudif_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] trim_in,
    output logic       bias_en,
    output logic       fg_rst,
    output logic       clamp,
    output logic       ready,
    output logic [2:0] trim
);

    localparam int unsigned RESET_CYCLES = 16;
    localparam logic [2:0] TRIM_DEFAULT = 3'd4;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       awake;
    logic [4:0] count;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise enable
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    // Change state only on two equal synchronised samples. A pulse on the
    // enable pin shorter than one clock period is caught by at most one edge,
    // so it can neither wake the channel nor drop ready.
    always_comb begin
        if (enable_sync == enable_last)
            awake = enable_last;
        else
            awake = bias_en;
    end

    // Count reset cycles after bias_en rises
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (!awake)
            count <= '0;
        else if (bias_en && count != 5'(RESET_CYCLES))
            count <= count + 5'd1;
    end

    // Drive the wake outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            fg_rst  <= 1'b1;
            clamp   <= 1'b1;
            ready   <= 1'b0;
        end else begin
            bias_en <= awake;
            fg_rst  <= !(awake && count >= 5'(RESET_CYCLES - 1));
            clamp   <= !(awake && count == 5'(RESET_CYCLES));
            ready   <= awake && count == 5'(RESET_CYCLES);
        end
    end

    // Follow the trim pins while asleep
    // The last code is taken on the edge before the one that raises bias_en,
    // and then held, because the floating gates keep the charge of the code
    // they were reset at. The pins are not synchronised, so they must be
    // static for a clock period around a wake.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            trim <= TRIM_DEFAULT;
        else if (!awake)
            trim <= trim_in;
    end

endmodule
