// SILTRIMSAR conversion control
`timescale 1ns / 1ps

module siltrimsar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck_int,
    input  logic       tcp,
    input  logic       tcn,
    output logic       smp,
    output logic       en,
    output logic [1:0] sel,
    output logic [8:0] dacp,
    output logic [8:0] dacn,
    output logic [9:0] dout,
    output logic       drdy,
    output logic       tflag
);

    localparam logic [3:0] FIRST_G2 = 4'd5;
    localparam logic [3:0] FIRST_G3 = 4'd8;
    localparam logic [3:0] LAST = 4'd10;

    // Conversion state is held clear while CLK is high, so a rising CLK
    // always stops the ring and hands the plates back to the sampler.
    logic clear;
    assign clear = clk | ~rst_n;

    logic [3:0] stage;
    logic       finished;
    logic       g3_zero;

    // Capture the time comparators once, at the rise of ck_int
    // A late comparator must reach every state flop as one digit, so nothing
    // but this register sees tcp and tcn. The state moves at the fall, from it.
    logic [1:0] digit;
    always_ff @(posedge ck_int or posedge clear) begin
        if (clear) digit <= 2'b00;
        else digit <= {tcp, tcn};
    end

    logic up, down, zero;
    assign up = digit[1] & ~digit[0];
    assign down = digit[0] & ~digit[1];
    assign zero = ~(up | down);

    logic [3:0] next_stage;
    always_comb begin
        next_stage = stage + 4'd1;
        if (stage != 4'd0 && zero) begin
            if (stage < FIRST_G2) next_stage = FIRST_G2;
            else if (stage < FIRST_G3) next_stage = FIRST_G3;
        end
    end

    logic next_finished;
    assign next_finished = (stage == LAST) | ((stage >= FIRST_G3) & zero);

    logic signed [10:0] weight;
    assign weight = (stage >= 4'd1 && stage <= 4'd9) ? (11'sd1 <<< (4'd9 - stage)) : 11'sd0;

    // Read the signed sum so far off the DAC registers
    // Bit stage-1 of dacp and dacn holds the stage's weight 2^(9-stage), so the
    // sum needs no register of its own, which saves eleven clocked flops.
    logic [8:0] plus_weights, minus_weights;
    always_comb begin
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            plus_weights[8 - bit_index] = dacp[bit_index];
            minus_weights[8 - bit_index] = dacn[bit_index];
        end
    end

    logic signed [10:0] sum;
    assign sum = $signed({2'b00, plus_weights}) - $signed({2'b00, minus_weights});

    // Both sums and all three words are formed from the state a period ahead,
    // and the digit, which arrives two stage delays before the fall of ck_int,
    // only selects among them.
    // keep stops synthesis from sharing one adder behind a late operand mux
    (* keep *) logic signed [10:0] sum_up, sum_down;
    assign sum_up = sum + weight;
    assign sum_down = sum - weight;

    // Stage digits and DAC groups
    always_ff @(negedge ck_int or posedge clear) begin
        if (clear) begin
            stage <= 4'd0;
            finished <= 1'b0;
            g3_zero <= 1'b0;
            dacp <= 9'd0;
            dacn <= 9'd0;
            sel <= 2'b00;
        end else if (!finished) begin
            stage <= next_stage;
            finished <= next_finished;
            if (stage != 4'd0) begin
                if (stage <= 4'd9) begin
                    if (up) dacp[stage-1] <= 1'b1;
                    if (down) dacn[stage-1] <= 1'b1;
                end
                if (stage >= FIRST_G3 && zero) g3_zero <= 1'b1;
            end
            if (next_stage >= FIRST_G3) sel <= 2'b10;
            else if (next_stage >= FIRST_G2) sel <= 2'b01;
            else sel <= 2'b00;
        end
    end

    // Output word, flag and ready
    // A G3 stage that returned 00 makes d10 zero, and the word then takes the
    // upper code of the transition it sits on.
    (* keep *) logic signed [11:0] code_up, code_down, code_zero;
    logic signed [11:0] code;
    assign code_up = 12'sd512 + sum_up;
    assign code_down = 12'sd512 + sum_down - ((stage == LAST) ? 12'sd1 : 12'sd0);
    assign code_zero = 12'sd512 + sum;
    assign code = up ? code_up : (down ? code_down : code_zero);

    // Gate the word's clock open for the finishing edge alone
    // The word and flag load once a conversion, so their eleven flops take one
    // ck_int fall in eleven. The latch holds the enable while ck_int is low.
    logic word_load, word_open, word_clock;
    assign word_load = (stage != 4'd0) & ~finished & next_finished;
    always_latch begin
        if (ck_int) word_open = word_load;
    end
    assign word_clock = ~ck_int & word_open;

    always_ff @(posedge word_clock or negedge rst_n) begin
        if (!rst_n) begin
            dout <= 10'd0;
            tflag <= 1'b0;
        end else begin
            dout <= code[9:0];
            tflag <= g3_zero | (stage >= FIRST_G3 && zero);
        end
    end

    // CLK gates only the clear of ready. While CLK is high the stage is held
    // at 0, and keeping CLK out of the word's load enable keeps the clock tree
    // off the paths from the digit.
    logic ready;
    always_ff @(negedge ck_int or negedge rst_n) begin
        if (!rst_n) ready <= 1'b0;
        else if (!finished) begin
            if (stage == 4'd0) begin
                if (!clk) ready <= 1'b0;
            end else if (next_finished) ready <= 1'b1;
        end
    end

    // DRDY falls exactly at the sample edge: during the conversion it follows
    // the conversion's own finish, during acquisition the last result.
    assign drdy = ready & (clk | finished);
    assign smp = clk;
    assign en = rst_n & ~clk & ~finished;

endmodule
