module fagel_mode #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_low,
    input  logic lin_high,
    output logic en_b,
    output logic en_s,
    output logic mode_ack,
    output logic lin_on,
    output logic lin_ack
);

    localparam int COUNT_WIDTH = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;

    logic                   sync_first;
    logic                   request_low;
    logic                   lin_first;
    logic                   request_lin;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic                   both_on;
    logic                   settled;
    logic                   make;
    logic                   break_outgoing;

    // gain_low synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            request_low <= 1'b0;
        end else begin
            sync_first  <= gain_low;
            request_low <= sync_first;
        end
    end

    // lin_high synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lin_first   <= 1'b0;
            request_lin <= 1'b0;
        end else begin
            lin_first   <= lin_high;
            request_lin <= lin_first;
        end
    end

    assign both_on        = en_b & en_s;
    assign settled        = (settle_count == COUNT_WIDTH'(SETTLE_CYCLES - 1));
    assign make           = ~both_on & ((request_low ^ en_s) | ~(en_b | en_s));
    assign break_outgoing = both_on & settled;

    // make-before-break sequencer
    // Both switched groups off, which only a power-up without reset can leave, counts as a request, so both
    // are made and the unneeded one is broken after the settle delay.
    // A request that reverts while both groups are on does not restart the count. When the count
    // is through, the group that the request of that cycle does not need is switched off, which is
    // legal either way because both groups have then been on for the whole settle delay.
    // The next state is written with operators rather than if, so that an unknown request or
    // state reaches the outputs in simulation instead of being taken as false.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_b         <= 1'b1;
            en_s         <= 1'b0;
            settle_count <= '0;
        end else begin
            en_b         <= break_outgoing ? ~request_low : (en_b | make);
            en_s         <= break_outgoing ? request_low : (en_s | make);
            settle_count <= (both_on & ~settled) ? settle_count + 1'b1 : '0;
        end
    end

    // status, one cycle after the break
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            mode_ack <= 1'b0;
        else
            mode_ack <= both_on ? mode_ack : en_s;
    end

    // linearity control
    // The next state is taken from the state before the edge, so lin_on falls at the edge that makes en_s,
    // where the low-gain request is already pending, and returns one edge after en_s is broken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lin_on  <= 1'b0;
            lin_ack <= 1'b0;
        end else begin
            lin_on  <= en_b & ~en_s & ~request_low & request_lin;
            lin_ack <= lin_on;
        end
    end

endmodule
