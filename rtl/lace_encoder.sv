`timescale 1ns / 1ns

module lace_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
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

endmodule
