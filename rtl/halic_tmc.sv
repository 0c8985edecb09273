// Test-mode controller: tm rises once the key has been shifted in on tdi, MSB first.
module halic_tmc (
    input  logic tclk,
    input  logic tdi,
    input  logic rst_n,     // asynchronous, active low
    output logic tm
);

    localparam logic [7:0] KEY = 8'hB2;

    logic [2:0] pointer;    // matched bits of the current key
    logic       expected;

    assign expected = KEY[3'd7 - pointer];

    // A wrong bit restarts the key without being taken as its first bit.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 3'd0;
            tm      <= 1'b0;
        end else if (tdi != expected) begin
            pointer <= 3'd0;
            tm      <= 1'b0;
        end else begin
            pointer <= pointer + 3'd1;
            if (pointer == 3'd7)
                tm <= 1'b1;
        end
    end

endmodule
