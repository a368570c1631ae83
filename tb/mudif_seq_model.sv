// MUDIF wake sequencer, reference model

`timescale 1ns/1ps

module mudif_seq_model (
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

    localparam int RELEASE_EDGES = 2;
    localparam int RESET_CYCLES  = 16;
    localparam int PIN_LATENCY   = 3;
    localparam logic [2:0] TRIM_RESET = 3'd4;

    int   released;
    bit   pin_seen [0:PIN_LATENCY];
    bit   state;
    int   awake_cycles;
    logic [2:0] code;

    // Drive the outputs from the model state
    task automatic show();
        bias_en <= state;
        fg_rst  <= !(state && awake_cycles >= RESET_CYCLES);
        clamp   <= !(state && awake_cycles >= RESET_CYCLES + 1);
        ready   <= state && awake_cycles >= RESET_CYCLES + 1;
        trim    <= code;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released = 0;
            state = 1'b0;
            awake_cycles = -1;
            code = TRIM_RESET;
            foreach (pin_seen[i])
                pin_seen[i] = 1'b0;
            show();
        end else if (released < RELEASE_EDGES) begin
            // Hold the reset values for the edges of the synchronous release
            released++;
        end else begin
            // Record the pin as sampled on this edge
            for (int i = PIN_LATENCY; i > 0; i--)
                pin_seen[i] = pin_seen[i - 1];
            pin_seen[0] = enable;

            // Take the pin level once two consecutive samples agree. Those
            // samples show on bias_en two and three edges after they were taken.
            if (pin_seen[PIN_LATENCY] == pin_seen[PIN_LATENCY - 1])
                state = pin_seen[PIN_LATENCY];

            // Count edges since bias_en rose
            if (!state)
                awake_cycles = -1;
            else
                awake_cycles++;

            // Follow the trim pins while asleep
            if (!state)
                code = trim_in;

            show();
        end
    end

endmodule
