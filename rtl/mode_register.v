`timescale 1ns / 1ps

module mode_register (
    input  wire RESETN,
    input  wire SCLK,
    input  wire SDATA,
    input  wire SLOAD,
    output wire EN1,
    output wire EN2
);

    localparam [5:0] ADDRESS = 6'b101001;
    localparam [1:0] RELAXED = 2'b01;
    localparam [3:0] EIGHT   = 4'd8;
    localparam [3:0] MORE    = 4'd9;

    // sclk domain
    reg [7:0] frame;
    reg [3:0] count;
    reg       seen;

    // sload domain
    reg       toggle;
    reg [1:0] mode;

    // no sclk edge since the last load
    wire idle = seen != toggle;
    wire valid = !idle && count == EIGHT && frame[7:2] == ADDRESS && frame[1:0] != 2'b00;

    always @(posedge SCLK or negedge RESETN) begin
        if (!RESETN) begin
            frame <= 8'd0;
            count <= 4'd0;
            seen  <= 1'b0;
        end else begin
            frame <= {frame[6:0], SDATA};
            if (idle) begin
                seen  <= toggle;
                count <= 4'd1;
            end else if (count != MORE) begin
                count <= count + 4'd1;
            end
        end
    end

    // The toggle flips only after a frame with an SCLK edge. Flipping it on a
    // second SLOAD with no clock between would hand the SCLK side its old count.
    always @(posedge SLOAD or negedge RESETN) begin
        if (!RESETN) begin
            toggle <= 1'b0;
            mode   <= RELAXED;
        end else begin
            if (valid)
                mode <= frame[1:0];
            if (!idle)
                toggle <= ~toggle;
        end
    end

    assign EN1 = mode[1];
    assign EN2 = mode[1] & mode[0];

endmodule
