`timescale 1ps / 1ps

module fagel_mode_monitor #(
    parameter int SETTLE_CYCLES = 4
) (
    input logic clk,
    input logic rst_n,
    input logic gain_low,
    input logic lin_high,
    input logic en_b,
    input logic en_s,
    input logic mode_ack,
    input logic lin_on,
    input logic lin_ack
);

    // cascode units; the gains are the area ratios, without the cascode bases' feedback that adds 0.7 to 1.4 dB
    // to the transistors' step, which both sides of the gain check leave out alike
    localparam real A_UNITS = 60.0;
    localparam real B_UNITS = 150.0;
    localparam real S_UNITS = 150.0;

    localparam real GAIN_TOLERANCE_DB = 0.5;

    // two synchroniser stages, the entry edge and the settle delay, and one sample
    localparam int RESPONSE_SAMPLES = SETTLE_CYCLES + 4;

    // lin_on comes one edge after the high-gain mode is back alone
    localparam int LINEARITY_RESPONSE_SAMPLES = RESPONSE_SAMPLES + 1;

    typedef enum logic [1:0] {HIGH_GAIN, LOW_GAIN, BOTH_ON} state_t;

    int failures = 0;
    int checks = 0;
    int changes_to_low = 0;
    int changes_to_high = 0;
    int reversals = 0;
    int resets_in_sequence = 0;
    int linearity_applied = 0;
    int linearity_dropped = 0;
    int linearity_reapplied = 0;
    int linearity_changes_in_sequence = 0;
    int linearity_changes_in_low_gain = 0;
    int resets_with_linearity = 0;

    function automatic real gain_db(input logic b_on, input logic s_on);
        real load_units;
        real on_units;
        load_units = A_UNITS + ((b_on === 1'b1) ? B_UNITS : 0.0);
        on_units = load_units + ((s_on === 1'b1) ? S_UNITS : 0.0);
        return 20.0 * $log10(load_units / on_units);
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 10)
                $display("%m: %0t ps: %s (en_b %b en_s %b mode_ack %b lin_on %b lin_ack %b gain_low %b lin_high %b)",
                         $time, what, en_b, en_s, mode_ack, lin_on, lin_ack, gain_low, lin_high);
        end
    endtask

    // reference sequencer
    logic   model_first;
    logic   model_request;
    state_t model_state;
    int     model_timer;
    logic   model_ack;
    logic   model_lin_first;
    logic   model_lin_request;
    logic   model_lin_on;
    logic   model_lin_ack;
    logic   model_back;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (model_state == BOTH_ON)
                resets_in_sequence++;
            if (model_lin_on)
                resets_with_linearity++;
            model_first       <= 1'b0;
            model_request     <= 1'b0;
            model_state       <= HIGH_GAIN;
            model_timer       <= 0;
            model_ack         <= 1'b0;
            model_lin_first   <= 1'b0;
            model_lin_request <= 1'b0;
            model_lin_on      <= 1'b0;
            model_lin_ack     <= 1'b0;
            model_back        <= 1'b0;
        end else begin
            model_first       <= gain_low;
            model_request     <= model_first;
            model_lin_first   <= lin_high;
            model_lin_request <= model_lin_first;
            model_lin_ack     <= model_lin_on;
            model_back        <= 1'b0;

            // linearity only in the high-gain mode alone, with no change to low gain pending
            model_lin_on <= (model_state == HIGH_GAIN) && !model_request && model_lin_request;
            if (model_state == HIGH_GAIN && !model_request && model_lin_request && !model_lin_on)
                linearity_applied++;
            if (model_state == HIGH_GAIN && model_request && model_lin_on)
                linearity_dropped++;
            if (model_back && !model_request && model_lin_request)
                linearity_reapplied++;

            case (model_state)
                HIGH_GAIN: begin
                    model_ack <= 1'b0;
                    if (model_request) begin
                        model_state <= BOTH_ON;
                        model_timer <= SETTLE_CYCLES;
                    end
                end
                LOW_GAIN: begin
                    model_ack <= 1'b1;
                    if (!model_request) begin
                        model_state <= BOTH_ON;
                        model_timer <= SETTLE_CYCLES;
                    end
                end
                default: begin
                    model_timer <= model_timer - 1;
                    if (model_timer == 1) begin
                        if (model_request) begin
                            model_state <= LOW_GAIN;
                            changes_to_low++;
                        end else begin
                            model_state <= HIGH_GAIN;
                            model_back  <= 1'b1;
                            changes_to_high++;
                        end
                    end
                end
            endcase
        end
    end

    // a reversal is a request that changes while both groups are on
    logic last_model_request;
    logic last_model_lin_request;

    always @(posedge clk) begin
        if (rst_n === 1'b1 && model_state == BOTH_ON && model_request !== last_model_request)
            reversals++;
        if (rst_n === 1'b1 && model_lin_request !== last_model_lin_request) begin
            if (model_state == BOTH_ON)
                linearity_changes_in_sequence++;
            else if (model_state == LOW_GAIN)
                linearity_changes_in_low_gain++;
        end
        last_model_request <= model_request;
        last_model_lin_request <= model_lin_request;
    end

    // request and reset history
    int stable_samples = 0;
    int linearity_stable_samples = 0;
    bit reset_seen = 1'b1;

    always @(gain_low or rst_n) stable_samples = 0;

    always @(gain_low or lin_high or rst_n) linearity_stable_samples = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

    // checks at the falling edge, half a cycle clear of every output change
    logic last_b = 1'b1;
    logic last_s = 1'b0;
    int   run_b = 0;
    int   run_s = 0;
    logic applied_mode = 1'b0;
    logic applied_linearity = 1'b0;
    real  gain;
    real  wanted;

    always @(negedge clk) begin
        check(en_b === (model_state != LOW_GAIN), "en_b differs from the reference");
        check(en_s === (model_state != HIGH_GAIN), "en_s differs from the reference");
        check(mode_ack === model_ack, "mode_ack differs from the reference");
        check(lin_on === model_lin_on, "lin_on differs from the reference");
        check(lin_ack === model_lin_ack, "lin_ack differs from the reference");

        // an unknown lin_on counts as high here
        check(lin_on === 1'b0 || (en_b === 1'b1 && en_s === 1'b0),
              "linearity mode outside the high-gain mode alone");

        check(en_b === 1'b1 || en_s === 1'b1, "both switched groups off");

        // make before break, except across a reset
        if (!reset_seen) begin
            if (last_b === 1'b1 && en_b !== 1'b1)
                check(run_s >= SETTLE_CYCLES, "B switched off before S had settled");
            if (last_s === 1'b1 && en_s !== 1'b1)
                check(run_b >= SETTLE_CYCLES, "S switched off before B had settled");
        end

        // status reports the last settled state, never the one in progress
        if (reset_seen)
            applied_mode = 1'b0;
        check(mode_ack === applied_mode, "mode_ack does not match the applied switch state");
        if (en_b === 1'b1 && en_s === 1'b0)
            applied_mode = 1'b0;
        else if (en_b === 1'b0 && en_s === 1'b1)
            applied_mode = 1'b1;

        if (reset_seen)
            applied_linearity = 1'b0;
        check(lin_ack === applied_linearity, "lin_ack does not match the applied linearity");
        applied_linearity = lin_on;

        // gain settles within the response time of a request
        gain = gain_db(en_b, en_s);
        stable_samples++;
        if (rst_n === 1'b1 && stable_samples >= RESPONSE_SAMPLES) begin
            wanted = gain_db(~gain_low, gain_low);
            check(gain - wanted <= GAIN_TOLERANCE_DB && wanted - gain <= GAIN_TOLERANCE_DB,
                  "gain not at the requested mode's value");
        end

        // linearity settles to the request within its response time
        linearity_stable_samples++;
        if (rst_n === 1'b1 && linearity_stable_samples >= LINEARITY_RESPONSE_SAMPLES)
            check(lin_on === (lin_high & ~gain_low), "lin_on not at the requested value");

        run_b = (en_b === 1'b1) ? run_b + 1 : 0;
        run_s = (en_s === 1'b1) ? run_s + 1 : 0;
        last_b = en_b;
        last_s = en_s;
        reset_seen = (rst_n !== 1'b1);
    end

endmodule

module fagel_mode_tb;

    localparam int PERIOD = 10000;
    localparam int CYCLES = 40000;
    localparam int DEFAULT_SETTLE = 4;
    localparam int LONG_SETTLE = 7;

    // input changes keep this far from either clock edge, where the first stage could go either way
    localparam int EDGE_GUARD = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic gain_low = 1'b0;
    logic lin_high = 1'b0;
    int   seed = 20240611;
    int   linearity_seed = 3141;

    always #(PERIOD / 2) clk = ~clk;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // the linearity requests draw from their own seed, which leaves the gain requests as they were
    function automatic int pick_linearity(input int low, input int high);
        return low + $unsigned($random(linearity_seed)) % (high - low + 1);
    endfunction

    function automatic int clear_of_edges(input int delay);
        int phase;
        phase = ($time + delay) % (PERIOD / 2);
        if (phase < EDGE_GUARD || phase > PERIOD / 2 - EDGE_GUARD)
            return delay + 2 * EDGE_GUARD;
        return delay;
    endfunction

    logic en_b_default, en_s_default, ack_default, lin_on_default, lin_ack_default;
    logic en_b_long, en_s_long, ack_long, lin_on_long, lin_ack_long;

    fagel_mode dut_default (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b_default),
        .en_s    (en_s_default),
        .mode_ack(ack_default),
        .lin_on  (lin_on_default),
        .lin_ack (lin_ack_default)
    );

    fagel_mode #(.SETTLE_CYCLES(LONG_SETTLE)) dut_long (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b_long),
        .en_s    (en_s_long),
        .mode_ack(ack_long),
        .lin_on  (lin_on_long),
        .lin_ack (lin_ack_long)
    );

    fagel_mode_monitor #(.SETTLE_CYCLES(DEFAULT_SETTLE)) monitor_default (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b_default),
        .en_s    (en_s_default),
        .mode_ack(ack_default),
        .lin_on  (lin_on_default),
        .lin_ack (lin_ack_default)
    );

    fagel_mode_monitor #(.SETTLE_CYCLES(LONG_SETTLE)) monitor_long (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b_long),
        .en_s    (en_s_long),
        .mode_ack(ack_long),
        .lin_on  (lin_on_long),
        .lin_ack (lin_ack_long)
    );

    // requests, a third of them shorter than the settle delay
    initial begin
        #(3 * PERIOD + 2500);
        rst_n = 1'b1;
        forever begin
            if (pick(0, 2) == 0)
                #(clear_of_edges(pick(300, 6 * PERIOD)));
            else
                #(clear_of_edges(pick(300, 25 * PERIOD)));
            if (pick(0, 7) != 0)
                gain_low = ~gain_low;
        end
    end

    // linearity requests, independent of the gain requests, many of them arriving in mid-sequence
    initial begin
        #(3 * PERIOD + 2500);
        forever begin
            if (pick_linearity(0, 2) == 0)
                #(clear_of_edges(pick_linearity(300, 4 * PERIOD)));
            else
                #(clear_of_edges(pick_linearity(300, 30 * PERIOD)));
            if (pick_linearity(0, 5) != 0)
                lin_high = ~lin_high;
        end
    end

    // resets at random times, many of them in mid-sequence
    initial begin
        #(3 * PERIOD + 2500);
        forever begin
            #(clear_of_edges(pick(20 * PERIOD, 400 * PERIOD)));
            rst_n = 1'b0;
            #(clear_of_edges(pick(300, 3 * PERIOD)));
            rst_n = 1'b1;
        end
    end

    int failures;
    int checks;

    function automatic bit linearity_covered(input int dropped, input int reapplied, input int in_sequence,
                                             input int in_low_gain, input int resets);
        return dropped > 0 && reapplied > 0 && in_sequence > 0 && in_low_gain > 0 && resets > 0;
    endfunction

    initial begin
        repeat (CYCLES) @(posedge clk);
        @(negedge clk);
        #1;

        failures = monitor_default.failures + monitor_long.failures;
        checks = monitor_default.checks + monitor_long.checks;

        // a run that missed a case has not tested it
        if (monitor_default.changes_to_low == 0 || monitor_default.changes_to_high == 0 ||
            monitor_default.reversals == 0 || monitor_default.resets_in_sequence == 0 ||
            monitor_long.reversals == 0 || monitor_long.resets_in_sequence == 0 ||
            !linearity_covered(monitor_default.linearity_dropped, monitor_default.linearity_reapplied,
                               monitor_default.linearity_changes_in_sequence,
                               monitor_default.linearity_changes_in_low_gain,
                               monitor_default.resets_with_linearity) ||
            !linearity_covered(monitor_long.linearity_dropped, monitor_long.linearity_reapplied,
                               monitor_long.linearity_changes_in_sequence,
                               monitor_long.linearity_changes_in_low_gain,
                               monitor_long.resets_with_linearity)) begin
            $display("coverage short of every case");
            failures++;
        end

        $display("settle %0d: %0d sequences ending in low gain, %0d in high gain, %0d reversals, %0d resets in sequence",
                 DEFAULT_SETTLE, monitor_default.changes_to_low, monitor_default.changes_to_high,
                 monitor_default.reversals, monitor_default.resets_in_sequence);
        $display("settle %0d: %0d sequences ending in low gain, %0d in high gain, %0d reversals, %0d resets in sequence",
                 LONG_SETTLE, monitor_long.changes_to_low, monitor_long.changes_to_high,
                 monitor_long.reversals, monitor_long.resets_in_sequence);
        $display("settle %0d: linearity %0d applied, %0d dropped by a change to low gain, %0d applied again after one, %0d requests changed in sequence, %0d in low gain, %0d resets with it on",
                 DEFAULT_SETTLE, monitor_default.linearity_applied, monitor_default.linearity_dropped,
                 monitor_default.linearity_reapplied, monitor_default.linearity_changes_in_sequence,
                 monitor_default.linearity_changes_in_low_gain, monitor_default.resets_with_linearity);
        $display("settle %0d: linearity %0d applied, %0d dropped by a change to low gain, %0d applied again after one, %0d requests changed in sequence, %0d in low gain, %0d resets with it on",
                 LONG_SETTLE, monitor_long.linearity_applied, monitor_long.linearity_dropped,
                 monitor_long.linearity_reapplied, monitor_long.linearity_changes_in_sequence,
                 monitor_long.linearity_changes_in_low_gain, monitor_long.resets_with_linearity);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
