// Flop-and-mux baseline of garf16x8, built from kit cells only so that the two blocks can be
// compared pin for pin. A word is written at the rising edge of CLK when the majority of the
// three WE copies is high; the read is combinational from RA into the RD register.
module garf16x8_flops (
    input  wire       CLK,
    input  wire [2:0] WE,
    input  wire [3:0] WA,
    input  wire [7:0] WD,
    input  wire [3:0] RA,
    output reg  [7:0] RD
);
    wire write = (WE[0] & WE[1]) | (WE[1] & WE[2]) | (WE[0] & WE[2]);

    genvar word;
    generate
        for (word = 0; word < 16; word = word + 1) begin : words
            reg [7:0] data;
            always @(posedge CLK)
                if (write && WA == word)
                    data <= WD;
        end
    endgenerate

    reg [7:0] selected;
    always @(*) begin
        case (RA)
            4'd0: selected = words[0].data;
            4'd1: selected = words[1].data;
            4'd2: selected = words[2].data;
            4'd3: selected = words[3].data;
            4'd4: selected = words[4].data;
            4'd5: selected = words[5].data;
            4'd6: selected = words[6].data;
            4'd7: selected = words[7].data;
            4'd8: selected = words[8].data;
            4'd9: selected = words[9].data;
            4'd10: selected = words[10].data;
            4'd11: selected = words[11].data;
            4'd12: selected = words[12].data;
            4'd13: selected = words[13].data;
            4'd14: selected = words[14].data;
            default: selected = words[15].data;
        endcase
    end

    always @(posedge CLK)
        RD <= selected;
endmodule
