`timescale 1ns / 1ns

module lace_encoder #(
    parameter int WAKE_CYCLES = 320
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [14:0] therm,
    output logic [3:0]  code,
    output logic        ready
);

    logic [14:0] sampled;
    logic [16:0] padded;
    logic [14:0] corrected;
    logic [3:0]  gray;
    logic [3:0]  binary;

    // input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sampled <= '0;
        else
            sampled <= therm;
    end

    // bubble suppression
    // the ends are padded with a one below comparator 1 and a zero above comparator 15
    assign padded = {1'b0, sampled, 1'b1};

    always_comb begin
        for (int i = 0; i < 15; i++)
            corrected[i] = (padded[i] & padded[i + 1])
                         | (padded[i + 1] & padded[i + 2])
                         | (padded[i] & padded[i + 2]);
    end

    // thermometer to gray
    // each gray bit is high between a rising and a falling thermometer edge, as in the
    // multiplexer encoder of 5-Bit Interpolating ADC Using Low Power Encoder, section 3.4.2
    assign gray[3] = corrected[7];
    assign gray[2] = corrected[3] & ~corrected[11];
    assign gray[1] = (corrected[1] & ~corrected[5]) | (corrected[9] & ~corrected[13]);
    assign gray[0] = (corrected[0] & ~corrected[2]) | (corrected[4] & ~corrected[6])
                   | (corrected[8] & ~corrected[10]) | (corrected[12] & ~corrected[14]);

    // gray to binary
    assign binary[3] = gray[3];
    assign binary[2] = gray[3] ^ gray[2];
    assign binary[1] = gray[3] ^ gray[2] ^ gray[1];
    assign binary[0] = gray[3] ^ gray[2] ^ gray[1] ^ gray[0];

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

    // wake-up count
    // en clears the synchroniser, the count and ready at once and is released through two
    // flip-flops, so ready rises at exactly the WAKE_CYCLES-th rising edge of clk after en rises
    localparam int COUNT_BITS = $clog2(WAKE_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(WAKE_CYCLES - 3);

    logic                  awake_n;
    logic [1:0]            en_sync;
    logic [COUNT_BITS-1:0] wait_count;

    assign awake_n = rst_n & en;

    always_ff @(posedge clk or negedge awake_n) begin
        if (!awake_n)
            en_sync <= '0;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge awake_n) begin
        if (!awake_n) begin
            wait_count <= '0;
            ready <= 1'b0;
        end else if (en_sync[1] && !ready) begin
            if (wait_count == LAST_COUNT)
                ready <= 1'b1;
            else
                wait_count <= wait_count + 1'b1;
        end
    end

endmodule
