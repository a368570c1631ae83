// MUDIF wake sequencer testbench

`timescale 1ns/1ps

module mudif_seq_tb;

    localparam real PERIOD = 20.0;
    localparam int RESET_CYCLES = 16;
    localparam int RELEASE_EDGES = 2;
    localparam int PIN_TO_BIAS = 3;
    localparam logic [2:0] TRIM_RESET = 3'd4;
    localparam int RANDOM_SEED = 1729;
    localparam int RANDOM_CYCLES = 20000;
    localparam int WATCHDOG_CYCLES = 40000;
    localparam int MAX_MESSAGES = 10;

    typedef enum int {
        RESET, CLEAN_WAKE, SHORT_GLITCH, CLOCK_GLITCH, ENABLE_DROP,
        DROP_IN_RESET, TRIM_AWAKE, RESET_MID_RUN, RANDOM, CASE_COUNT
    } case_t;

    function automatic string case_name(int index);
        case (index)
            RESET:         return "reset";
            CLEAN_WAKE:    return "clean_wake";
            SHORT_GLITCH:  return "short_glitch";
            CLOCK_GLITCH:  return "clock_glitch";
            ENABLE_DROP:   return "enable_drop";
            DROP_IN_RESET: return "drop_in_reset";
            TRIM_AWAKE:    return "trim_awake";
            RESET_MID_RUN: return "reset_mid_run";
            RANDOM:        return "random";
            default:       return "unknown";
        endcase
    endfunction

    // Pins
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [2:0] trim_in = 3'd0;

    logic       bias_en, fg_rst, clamp, ready;
    logic [2:0] trim;
    logic       model_bias_en, model_fg_rst, model_clamp, model_ready;
    logic [2:0] model_trim;

    mudif_seq dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .trim_in(trim_in),
        .bias_en(bias_en), .fg_rst(fg_rst), .clamp(clamp), .ready(ready), .trim(trim)
    );

    mudif_seq_model model (
        .clk(clk), .rst_n(rst_n), .enable(enable), .trim_in(trim_in),
        .bias_en(model_bias_en), .fg_rst(model_fg_rst), .clamp(model_clamp),
        .ready(model_ready), .trim(model_trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count results by case
    int current = RESET;
    int failures [CASE_COUNT];
    int checks [CASE_COUNT];
    int messages [CASE_COUNT];

    // Print the first messages of every case
    task automatic report(int index, string text);
        if (messages[index] < MAX_MESSAGES)
            $display("%0t ps %s: %s", $time, case_name(index), text);
        else if (messages[index] == MAX_MESSAGES)
            $display("%0t ps %s: further messages suppressed", $time, case_name(index));
        messages[index]++;
    endtask

    task automatic expect_that(bit condition, string text);
        checks[current]++;
        if (!condition) begin
            failures[current]++;
            report(current, {"expected ", text});
        end
    endtask

    // Count edges, time the release and watch the run length
    int cycle = 0;
    int release_count = 0;
    logic [2:0] edge_trim_in;
    bit armed = 1'b0;

    always @(posedge clk) begin
        cycle++;
        edge_trim_in = trim_in;
        if (rst_n)
            release_count++;
        if (cycle > WATCHDOG_CYCLES) begin
            $display("watchdog: no end after %0d cycles", WATCHDOG_CYCLES);
            $finish;
        end
    end

    always @(negedge rst_n) begin
        release_count = 0;
        armed = 1'b1;
    end

    // Record output events by edge number
    int bias_rise_edge = -1, bias_fall_edge = -1;
    int fg_fall_edge = -1, clamp_fall_edge = -1;
    int ready_rise_edge = -1, ready_fall_edge = -1;
    int wakes = 0, ready_rises = 0, ready_falls = 0, aborted_wakes = 0;
    logic last_bias_en = 1'b0, last_fg_rst = 1'b1, last_clamp = 1'b1, last_ready = 1'b0;
    logic [2:0] last_trim = TRIM_RESET;
    bit ready_in_wake = 1'b0;

    function automatic bit at_reset_values();
        return bias_en === 1'b0 && fg_rst === 1'b1 && clamp === 1'b1 &&
               ready === 1'b0 && trim === TRIM_RESET;
    endfunction

    function automatic string outputs_text(logic b, logic f, logic c, logic r, logic [2:0] t);
        return $sformatf("bias_en %b fg_rst %b clamp %b ready %b trim %0d", b, f, c, r, t);
    endfunction

    // Compare with the model and check the output rules
    task automatic check_instant(bit on_rising_edge);
        bit in_reset;
        int age;

        if (!armed)
            return;
        checks[current]++;
        in_reset = !rst_n || release_count <= RELEASE_EDGES;

        // Count unknown outputs against the reset case. The reduction XOR is
        // used because $isunknown of a concatenation reads 1 in Icarus 13.
        checks[RESET]++;
        if ((^{bias_en, fg_rst, clamp, ready, trim}) === 1'bx) begin
            failures[RESET]++;
            report(RESET, {"unknown output: ", outputs_text(bias_en, fg_rst, clamp, ready, trim)});
        end

        if ({bias_en, fg_rst, clamp, ready, trim} !==
            {model_bias_en, model_fg_rst, model_clamp, model_ready, model_trim}) begin
            failures[current]++;
            report(current, {"model mismatch: dut ", outputs_text(bias_en, fg_rst, clamp, ready, trim),
                             ", model ", outputs_text(model_bias_en, model_fg_rst, model_clamp,
                                                      model_ready, model_trim)});
        end

        if (in_reset && !at_reset_values()) begin
            failures[current]++;
            report(current, {"reset values in reset: ", outputs_text(bias_en, fg_rst, clamp, ready, trim)});
        end

        if (!on_rising_edge)
            return;

        // Record the events of this edge
        if (bias_en === 1'b1 && last_bias_en === 1'b0) begin
            bias_rise_edge = cycle;
            wakes++;
            ready_in_wake = 1'b0;
        end
        if (bias_en === 1'b0 && last_bias_en === 1'b1) begin
            bias_fall_edge = cycle;
            if (!ready_in_wake)
                aborted_wakes++;
        end
        if (fg_rst === 1'b0 && last_fg_rst === 1'b1)
            fg_fall_edge = cycle;
        if (clamp === 1'b0 && last_clamp === 1'b1)
            clamp_fall_edge = cycle;
        if (ready === 1'b1 && last_ready === 1'b0) begin
            ready_rise_edge = cycle;
            ready_rises++;
            ready_in_wake = 1'b1;
        end
        if (ready === 1'b0 && last_ready === 1'b1) begin
            ready_fall_edge = cycle;
            ready_falls++;
        end

        // Check the wake rules against the outputs' own bias_en
        if (!in_reset) begin
            if (ready !== !clamp) begin
                failures[current]++;
                report(current, "ready high exactly while clamp is low");
            end
            if (bias_en === 1'b1) begin
                age = cycle - bias_rise_edge;
                if (fg_rst !== (age < RESET_CYCLES)) begin
                    failures[current]++;
                    report(current, $sformatf("fg_rst %b %0d cycles after bias_en rose", fg_rst, age));
                end
                if (clamp !== (age < RESET_CYCLES + 1)) begin
                    failures[current]++;
                    report(current, $sformatf("clamp %b %0d cycles after bias_en rose", clamp, age));
                end
                if (trim !== last_trim) begin
                    failures[current]++;
                    report(current, $sformatf("trim held while awake, moved from %0d to %0d", last_trim, trim));
                end
            end else begin
                if (fg_rst !== 1'b1 || clamp !== 1'b1 || ready !== 1'b0) begin
                    failures[current]++;
                    report(current, {"asleep outputs: ", outputs_text(bias_en, fg_rst, clamp, ready, trim)});
                end
                if (trim !== edge_trim_in) begin
                    failures[current]++;
                    report(current, $sformatf("trim %0d to follow the pins (%0d) while asleep", trim, edge_trim_in));
                end
            end
        end

        last_bias_en = bias_en;
        last_fg_rst = fg_rst;
        last_clamp = clamp;
        last_ready = ready;
        last_trim = trim;
    endtask

    // Check 1 ns after every clock edge, off the stimulus grid
    always @(clk) begin
        #1;
        check_instant(clk);
    end

    // Stimulus helpers. Every pin change falls on a 250 ps grid offset by
    // 125 ps, so it never meets a clock edge or a check instant.
    task automatic after_edge(real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // Read the edge count after a delay, because it is updated in the same
    // time step as the edge that this task wakes on
    task automatic wait_until_edge(int number);
        while (cycle < number) begin
            @(posedge clk);
            #0.5;
        end
        #1.5;
    endtask

    task automatic pulse_enable(real width);
        enable = !enable;
        #(width);
        enable = !enable;
    endtask

    // Pulse over the next edge, ending 125 ps after it, so exactly one edge samples it
    task automatic pulse_over_edge(real width);
        after_edge(PERIOD + 0.125 - width);
        pulse_enable(width);
    endtask

    // Raise enable after an edge and return the first edge that samples it
    task automatic raise_enable(output int first_sample);
        after_edge(3.125);
        enable = 1'b1;
        first_sample = cycle + 1;
    endtask

    task automatic drop_enable(output int first_sample);
        after_edge(7.375);
        enable = 1'b0;
        first_sample = cycle + 1;
    endtask

    task automatic wake_to_ready();
        int first_sample;
        raise_enable(first_sample);
        wait_until_edge(first_sample + PIN_TO_BIAS + RESET_CYCLES + 2);
        expect_that(ready === 1'b1, "ready after a wake");
    endtask

    task automatic settle_asleep();
        after_edge(5.125);
        enable = 1'b0;
        wait_edges(PIN_TO_BIAS + 4);
        expect_that(bias_en === 1'b0 && ready === 1'b0, "the channel asleep");
    endtask

    // Release rst_n and check the synchronous release and the first trim sample
    task automatic release_reset(logic [2:0] code, output int release_edge);
        rst_n = 1'b1;
        release_edge = cycle;
        wait_until_edge(release_edge + RELEASE_EDGES);
        expect_that(at_reset_values(), "reset values through the synchronous release");
        wait_until_edge(release_edge + RELEASE_EDGES + 1);
        expect_that(trim === code, "the trim pins taken on the first edge out of reset");
    endtask

    task automatic start_case(case_t index);
        current = index;
        $display("running %s", case_name(index));
    endtask

    // Draw random stimulus from fixed seeds
    int enable_seed = RANDOM_SEED;
    int trim_seed = RANDOM_SEED + 1;
    int reset_seed = RANDOM_SEED + 2;
    int random_end;
    int random_resets = 0, random_glitches = 0;

    task automatic draw(inout int seed, input int low, input int high, output int value);
        value = low + ($unsigned($random(seed)) % (high - low + 1));
    endtask

    task automatic random_enable();
        int kind, steps;
        while (cycle < random_end) begin
            draw(enable_seed, 0, 9, kind);
            if (kind < 6) begin
                // Hold a new level for a short, medium or long time
                enable = !enable;
                draw(enable_seed, 0, 2, kind);
                case (kind)
                    0: draw(enable_seed, 80, 320, steps);
                    1: draw(enable_seed, 320, 2400, steps);
                    default: draw(enable_seed, 2400, 9600, steps);
                endcase
                #(0.25 * steps);
            end else begin
                // Glitch for under a clock or for exactly one
                draw(enable_seed, 1, 79, steps);
                if (kind == 9)
                    steps = 80;
                pulse_enable(0.25 * steps);
                random_glitches++;
                draw(enable_seed, 1, 400, steps);
                #(0.25 * steps);
            end
        end
    endtask

    task automatic random_trim();
        int steps, code;
        while (cycle < random_end) begin
            draw(trim_seed, 1, 1200, steps);
            #(0.25 * steps);
            draw(trim_seed, 0, 7, code);
            trim_in = code;
        end
    endtask

    task automatic random_reset();
        int steps;
        while (cycle < random_end) begin
            draw(reset_seed, 20000, 200000, steps);
            #(0.25 * steps);
            rst_n = 1'b0;
            random_resets++;
            draw(reset_seed, 1, 400, steps);
            #(0.25 * steps);
            rst_n = 1'b1;
        end
    endtask

    // Glitch widths under a clock and enable drops inside the reset window
    const real widths [4] = '{0.25, 5.0, 12.5, 19.75};
    const int abort_cycles [5] = '{2, 8, 15, 16, 17};

    // Cases
    initial begin
        int first_sample, release_edge, rise, total;
        int count_before, falls_before, rises_before;

        foreach (failures[i]) begin
            failures[i] = 0;
            checks[i] = 0;
            messages[i] = 0;
        end

        // Reset at power-on, with enable and new trim pins held through it
        start_case(RESET);
        #2.125;
        rst_n = 1'b0;
        #1;
        expect_that(at_reset_values(), "reset values as soon as rst_n falls");
        enable = 1'b1;
        trim_in = 3'd7;
        wait_edges(5);
        expect_that(at_reset_values(), "reset values while rst_n is low");
        after_edge(5.125);
        release_reset(3'd7, release_edge);
        wait_until_edge(release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS + RESET_CYCLES + 2);
        expect_that(bias_rise_edge == release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS,
                    "a wake three edges after the first edge out of reset");
        expect_that(ready === 1'b1, "ready after a wake out of reset");
        settle_asleep();

        // Wake with enable held
        start_case(CLEAN_WAKE);
        trim_in = 3'd3;
        wait_edges(2);
        raise_enable(first_sample);
        wait_until_edge(first_sample + PIN_TO_BIAS + RESET_CYCLES + 4);
        expect_that(bias_rise_edge == first_sample + PIN_TO_BIAS, "bias_en three edges after enable is sampled");
        expect_that(fg_fall_edge - bias_rise_edge == RESET_CYCLES, "16 cycles of fg_rst after bias_en rises");
        expect_that(clamp_fall_edge - fg_fall_edge == 1, "clamp to fall one cycle after fg_rst");
        expect_that(ready_rise_edge == clamp_fall_edge, "ready to rise with the fall of clamp");
        expect_that(trim === 3'd3, "the code taken asleep held awake");
        falls_before = ready_falls;
        wait_edges(30);
        expect_that(ready === 1'b1 && ready_falls == falls_before, "ready held while enable stays high");
        settle_asleep();

        // Pulse enable for less than a clock, asleep and awake
        start_case(SHORT_GLITCH);
        foreach (widths[width_index]) begin
            count_before = wakes;
            pulse_over_edge(widths[width_index]);
            after_edge(3.125);
            pulse_enable(widths[width_index] < 15.0 ? widths[width_index] : 15.0);
            wait_edges(PIN_TO_BIAS + 4);
            expect_that(wakes == count_before && fg_rst === 1'b1,
                        $sformatf("no wake on a %0.2f ns pulse", widths[width_index]));
        end
        wake_to_ready();
        foreach (widths[width_index]) begin
            falls_before = ready_falls;
            pulse_over_edge(widths[width_index]);
            after_edge(3.125);
            pulse_enable(widths[width_index] < 15.0 ? widths[width_index] : 15.0);
            wait_edges(PIN_TO_BIAS + 4);
            expect_that(ready === 1'b1 && ready_falls == falls_before,
                        $sformatf("ready held over a %0.2f ns low pulse", widths[width_index]));
        end
        settle_asleep();

        // Pulse enable for exactly one clock, then for two as the boundary
        start_case(CLOCK_GLITCH);
        count_before = wakes;
        after_edge(3.125);
        pulse_enable(PERIOD);
        pulse_over_edge(PERIOD);
        wait_edges(PIN_TO_BIAS + 4);
        expect_that(wakes == count_before, "no wake on a one-clock pulse");
        rises_before = ready_rises;
        raise_enable(first_sample);
        #(2 * PERIOD);
        enable = 1'b0;
        wait_edges(PIN_TO_BIAS + 4);
        expect_that(bias_rise_edge == first_sample + PIN_TO_BIAS && bias_fall_edge == bias_rise_edge + 2,
                    "two cycles of bias_en from a two-clock pulse");
        expect_that(ready_rises == rises_before && fg_rst === 1'b1, "no ready from a two-clock pulse");
        wake_to_ready();
        falls_before = ready_falls;
        after_edge(3.125);
        pulse_enable(PERIOD);
        pulse_over_edge(PERIOD);
        wait_edges(PIN_TO_BIAS + 4);
        expect_that(ready === 1'b1 && ready_falls == falls_before, "ready held over a one-clock low pulse");
        after_edge(3.125);
        first_sample = cycle + 1;
        pulse_enable(2 * PERIOD);
        wait_until_edge(first_sample + PIN_TO_BIAS + 2 + RESET_CYCLES + 2);
        expect_that(ready_fall_edge == first_sample + PIN_TO_BIAS, "ready dropped by a two-clock low pulse");
        expect_that(bias_rise_edge == first_sample + PIN_TO_BIAS + 2 &&
                    ready_rise_edge == bias_rise_edge + RESET_CYCLES + 1,
                    "a full reset window after a two-clock low pulse");
        settle_asleep();

        // Drop enable while awake
        start_case(ENABLE_DROP);
        wake_to_ready();
        wait_edges(5);
        drop_enable(first_sample);
        for (int edge_number = 0; edge_number < PIN_TO_BIAS; edge_number++) begin
            wait_until_edge(first_sample + edge_number);
            expect_that(ready === 1'b1 && bias_en === 1'b1,
                        $sformatf("ready held on edge %0d after the pin fell", edge_number + 1));
        end
        wait_until_edge(first_sample + PIN_TO_BIAS);
        expect_that(ready === 1'b0 && bias_en === 1'b0 && fg_rst === 1'b1 && clamp === 1'b1,
                    "every output asleep three edges after enable is sampled low");
        expect_that(ready_fall_edge == bias_fall_edge, "ready to fall with bias_en");
        wait_edges(4);

        // Drop enable inside the reset window and raise it again
        start_case(DROP_IN_RESET);
        foreach (abort_cycles[i]) begin
            rises_before = ready_rises;
            raise_enable(first_sample);
            #(abort_cycles[i] * PERIOD + 1.25);
            enable = 1'b0;
            wait_until_edge(first_sample + abort_cycles[i] + PIN_TO_BIAS);
            expect_that(bias_fall_edge - bias_rise_edge == abort_cycles[i],
                        $sformatf("bias_en high for %0d cycles", abort_cycles[i]));
            expect_that(ready_rises == rises_before && bias_en === 1'b0 && fg_rst === 1'b1,
                        $sformatf("no ready when enable drops after %0d cycles", abort_cycles[i]));
            wait_edges(1);
            raise_enable(first_sample);
            wait_until_edge(first_sample + PIN_TO_BIAS + RESET_CYCLES + 2);
            expect_that(fg_fall_edge - bias_rise_edge == RESET_CYCLES && ready_rise_edge == fg_fall_edge + 1,
                        $sformatf("a full reset window on the wake after %0d cycles", abort_cycles[i]));
            settle_asleep();
        end

        // Move the trim pins while awake
        start_case(TRIM_AWAKE);
        trim_in = 3'd2;
        wait_edges(3);
        expect_that(trim === 3'd2, "trim to follow the pins asleep");
        raise_enable(first_sample);
        wait_until_edge(first_sample + PIN_TO_BIAS - 2);
        #1.125 trim_in = 3'd5;
        wait_until_edge(first_sample + PIN_TO_BIAS - 1);
        #1.125 trim_in = 3'd6;
        wait_until_edge(first_sample + PIN_TO_BIAS);
        expect_that(trim === 3'd5, "the code of the last edge asleep held at the wake");
        wait_edges(5);
        #0.125 trim_in = 3'd1;
        wait_until_edge(first_sample + PIN_TO_BIAS + RESET_CYCLES + 4);
        #0.125 trim_in = 3'd7;
        wait_edges(10);
        expect_that(trim === 3'd5 && ready === 1'b1, "the code held while awake");
        drop_enable(first_sample);
        wait_until_edge(first_sample + PIN_TO_BIAS);
        expect_that(trim === 3'd7, "the new code taken as the channel falls asleep");
        wait_edges(3);
        wake_to_ready();
        expect_that(trim === 3'd7, "the new code held on the next wake");
        settle_asleep();

        // Assert reset while awake and inside the reset window
        start_case(RESET_MID_RUN);
        trim_in = 3'd6;
        wake_to_ready();
        after_edge(8.625);
        rst_n = 1'b0;
        #0.75;
        expect_that(at_reset_values(), "reset values before the next edge");
        trim_in = 3'd1;
        wait_edges(3);
        expect_that(at_reset_values(), "reset values while rst_n is low");
        after_edge(4.125);
        release_reset(3'd1, release_edge);
        wait_until_edge(release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS);
        expect_that(bias_rise_edge == release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS,
                    "a wake with enable held through reset");
        rise = bias_rise_edge;
        wait_until_edge(rise + 5);
        after_edge(6.125);
        rst_n = 1'b0;
        #0.5;
        expect_that(at_reset_values(), "reset values as soon as a short rst_n pulse falls");
        #3.5;
        rst_n = 1'b1;
        release_edge = cycle;
        wait_until_edge(release_edge + RELEASE_EDGES);
        expect_that(at_reset_values(), "reset values through the release after a short pulse");
        wait_until_edge(release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS + RESET_CYCLES + 2);
        expect_that(bias_rise_edge == release_edge + RELEASE_EDGES + 1 + PIN_TO_BIAS &&
                    fg_fall_edge == bias_rise_edge + RESET_CYCLES && ready === 1'b1,
                    "a full wake after a short rst_n pulse");
        settle_asleep();

        // Drive random enable, trim and reset against the model
        start_case(RANDOM);
        after_edge(0.125);
        random_end = cycle + RANDOM_CYCLES;
        count_before = wakes;
        rises_before = ready_rises;
        falls_before = aborted_wakes;
        fork
            random_enable();
            random_trim();
            random_reset();
        join
        rst_n = 1'b1;
        enable = 1'b0;
        wait_edges(RELEASE_EDGES + PIN_TO_BIAS + 4);
        $display("random: %0d cycles, %0d wakes, %0d to ready, %0d aborted, %0d glitches, %0d resets",
                 cycle - random_end + RANDOM_CYCLES, wakes - count_before, ready_rises - rises_before,
                 aborted_wakes - falls_before, random_glitches, random_resets);
        expect_that(ready_rises > rises_before, "random wakes that reach ready");
        expect_that(aborted_wakes > falls_before, "random wakes dropped before ready");
        expect_that(random_resets > 0 && random_glitches > 0, "random resets and glitches");

        // Print the summary
        total = 0;
        for (int index = 0; index < CASE_COUNT; index++) begin
            $display("case %s failures = %0d checks = %0d", case_name(index), failures[index], checks[index]);
            total += failures[index];
        end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
