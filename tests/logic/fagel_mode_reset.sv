`timescale 1ps / 1ps

module fagel_mode_reset;

    localparam int PERIOD = 10000;
    localparam int TRIALS = 32;
    localparam int RESET_CYCLES = 4;
    localparam int CHECK_CYCLES = 48;

    logic clk;
    logic rst_n;
    logic gain_low;
    logic lin_high;
    logic en_b;
    logic en_s;
    logic mode_ack;
    logic lin_on;
    logic lin_ack;
    int   seed = 7411;
    int   unknown_outputs = 0;
    int   checks = 0;

    fagel_mode dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .gain_low(gain_low),
        .lin_high(lin_high),
        .en_b    (en_b),
        .en_s    (en_s),
        .mode_ack(mode_ack),
        .lin_on  (lin_on),
        .lin_ack (lin_ack)
    );

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // unknown one time in four, else a random level
    function automatic logic scramble();
        if (pick(0, 3) == 0)
            return 1'bx;
        return pick(0, 1);
    endfunction

    task automatic check_outputs();
        logic [4:0] outputs;
        outputs = {en_b, en_s, mode_ack, lin_on, lin_ack};
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            checks++;
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%0t ps: unknown output {en_b, en_s, mode_ack, lin_on, lin_ack} = %b", $time, outputs);
            end
        end
    endtask

    task automatic clock_cycle();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) check_outputs();
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 4) check_outputs();
    endtask

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin
            // unknown inputs
            clk = 1'bx;
            rst_n = 1'bx;
            gain_low = 1'bx;
            lin_high = 1'bx;
            #(pick(1000, 50000));

            // unknown or random inputs, reset held off
            // The first trial stands for power-up and keeps every input unknown, because random
            // clock edges would load some flops and hide one that reset leaves unknown.
            if (trial > 0) begin
                repeat (pick(10, 40)) begin
                    clk = scramble();
                    rst_n = (pick(0, 1) == 0) ? 1'bx : 1'b1;
                    gain_low = scramble();
                    lin_high = scramble();
                    #(pick(100, 7000));
                end
            end

            // reset with known inputs
            rst_n = 1'b0;
            clk = pick(0, 1);
            gain_low = pick(0, 1);
            lin_high = pick(0, 1);
            #(PERIOD / 4) check_outputs();
            clk = 1'b0;
            repeat (RESET_CYCLES) begin
                gain_low = pick(0, 1);
                lin_high = pick(0, 1);
                clock_cycle();
            end

            // released, with the requests moving
            #(pick(100, PERIOD / 4 - 100));
            rst_n = 1'b1;
            repeat (CHECK_CYCLES) begin
                if (pick(0, 3) == 0)
                    gain_low = ~gain_low;
                if (pick(0, 3) == 0)
                    lin_high = ~lin_high;
                clock_cycle();
            end
            #(PERIOD / 4);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
