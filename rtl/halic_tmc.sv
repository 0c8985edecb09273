// Test-mode controller: the key on tdi raises tm, and a second key loads a trial trim code.
module halic_tmc (
    input  logic       tclk,
    input  logic       tdi,
    input  logic       rst_n,       // asynchronous, active low
    input  logic [5:0] trim_fuse,   // static
    output logic       tm,
    output logic [5:0] trim
);

    localparam logic [7:0] KEY = 8'hB2;
    localparam logic [7:0] TRIM_KEY = 8'hB5;

    logic [3:0] pointer;    // matched bits of the current key, then code bits 8 to 13
    logic       loading;    // the current key is TRIM_KEY
    logic [4:0] incoming;   // last five bits on tdi
    logic [5:0] code;       // trial code
    logic       applied;    // trial code complete
    logic [7:0] key;
    logic       expected;
    logic       branch;

    assign key = loading ? TRIM_KEY : KEY;
    assign expected = key[3'd7 - pointer[2:0]];

    // In test mode the bit where the two keys part selects TRIM_KEY.
    assign branch = tm && pointer == 4'd5 && tdi == TRIM_KEY[2];

    // The fuse's top bit is inverted, so a blank array gives code 32.
    assign trim = applied ? code : {~trim_fuse[5], trim_fuse[4:0]};

    // Shifting on every edge saves the enable multiplexers, and on the sixth code bit the
    // register still holds the first five.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n)
            incoming <= 5'd0;
        else
            incoming <= {incoming[3:0], tdi};
    end

    // A wrong bit restarts the key without being taken as its first bit.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 4'd0;
            loading <= 1'b0;
            code    <= 6'd0;
            applied <= 1'b0;
            tm      <= 1'b0;
        end else if (pointer[3]) begin
            pointer <= pointer + 4'd1;
            if (pointer == 4'd13) begin
                pointer <= 4'd0;
                loading <= 1'b0;
                code    <= {incoming, tdi};
                applied <= 1'b1;
            end
        end else if (tdi != expected && !branch) begin
            pointer <= 4'd0;
            loading <= 1'b0;
            applied <= 1'b0;
            tm      <= 1'b0;
        end else begin
            pointer <= pointer + 4'd1;
            if (branch)
                loading <= 1'b1;
            if (pointer == 4'd7 && !loading) begin
                pointer <= 4'd0;
                tm      <= 1'b1;
            end
        end
    end

endmodule
