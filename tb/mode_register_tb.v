`timescale 1ns / 1ps

module mode_register_tb;

    localparam [5:0] ADDRESS   = 6'b101001;
    localparam [1:0] RELAXED   = 2'b01;
    localparam [1:0] MODERATE  = 2'b10;
    localparam [1:0] DEMANDING = 2'b11;

    reg RESETN = 1'b1;
    reg SCLK   = 1'b0;
    reg SDATA  = 1'b0;
    reg SLOAD  = 1'b0;
    wire EN1, EN2;

    integer checks = 0;
    integer failed = 0;
    integer index;
    integer from;

    mode_register dut (
        .RESETN(RESETN), .SCLK(SCLK), .SDATA(SDATA), .SLOAD(SLOAD), .EN1(EN1), .EN2(EN2)
    );

    function automatic string name(input [1:0] mode);
        case (mode)
            RELAXED:   name = "relaxed";
            MODERATE:  name = "moderate";
            DEMANDING: name = "demanding";
            default:   name = "00";
        endcase
    endfunction

    // expected en2 en1
    function automatic [1:0] outputs(input [1:0] mode);
        case (mode)
            RELAXED:   outputs = 2'b00;
            MODERATE:  outputs = 2'b01;
            DEMANDING: outputs = 2'b11;
            default:   outputs = 2'bxx;
        endcase
    endfunction

    // last n bits, msb first
    task automatic clock_bits(input [31:0] bits, input integer n);
        integer i;
        for (i = n - 1; i >= 0; i = i - 1) begin
            SDATA = bits[i];
            #20 SCLK = 1'b1;
            #20 SCLK = 1'b0;
            #10;
        end
    endtask

    task automatic load;
        #20 SLOAD = 1'b1;
        #20 SLOAD = 1'b0;
        #20;
    endtask

    task automatic send(input [1:0] mode);
        clock_bits({ADDRESS, mode}, 8);
        load;
    endtask

    task automatic reset;
        #10 RESETN = 1'b0;
        #20 RESETN = 1'b1;
        #10;
    endtask

    task automatic check(input string what, input [1:0] mode);
        checks = checks + 1;
        if ({EN2, EN1} === outputs(mode)) begin
            $display("PASS %s", what);
        end else begin
            failed = failed + 1;
            $display("FAIL %s: EN2 EN1 = %b%b, expected %b", what, EN2, EN1, outputs(mode));
        end
    endtask

    initial begin
        reset;
        check("relaxed after reset", RELAXED);
        load;
        check("SLOAD without a frame after reset", RELAXED);

        // every mode from every other
        send(MODERATE);
        check("moderate loaded from relaxed", MODERATE);
        send(DEMANDING);
        check("demanding loaded from moderate", DEMANDING);
        send(RELAXED);
        check("relaxed loaded from demanding", RELAXED);
        send(DEMANDING);
        check("demanding loaded from relaxed", DEMANDING);
        send(MODERATE);
        check("moderate loaded from demanding", MODERATE);
        send(RELAXED);
        check("relaxed loaded from moderate", RELAXED);

        // reset from each mode
        for (from = 1; from < 4; from = from + 1) begin
            send(from == RELAXED ? MODERATE : RELAXED);
            send(from);
            check($sformatf("%s before reset", name(from)), from);
            reset;
            check($sformatf("reset from %s", name(from)), RELAXED);
        end

        // reset clears the frame
        send(RELAXED);
        clock_bits({ADDRESS, DEMANDING}, 8);
        reset;
        load;
        check("frame cleared by reset", RELAXED);

        // reset starts a new frame
        send(RELAXED);
        clock_bits({ADDRESS, MODERATE} >> 4, 4);
        reset;
        send(DEMANDING);
        check("frame of eight clocks after a reset within a frame", DEMANDING);

        // wrong address, one bit at a time
        send(MODERATE);
        for (index = 7; index >= 2; index = index - 1) begin
            clock_bits({ADDRESS, DEMANDING} ^ (8'd1 << index), 8);
            load;
            check($sformatf("wrong address bit %0d", index), MODERATE);
        end

        // mode 00
        send(DEMANDING);
        send(2'b00);
        check("00 frame", DEMANDING);

        // Each short or long frame leaves a valid demanding frame in the last
        // eight bits shifted in, so only the clock count can refuse it.
        send(RELAXED);
        clock_bits({ADDRESS[4:0], DEMANDING}, 7);
        load;
        check("frame of seven clocks", RELAXED);
        send(RELAXED);
        clock_bits({1'b0, ADDRESS, DEMANDING}, 9);
        load;
        check("frame of nine clocks", RELAXED);
        clock_bits({16'h0000, ADDRESS, DEMANDING}, 24);
        load;
        check("frame of 24 clocks", RELAXED);

        // frame split by sload
        clock_bits({ADDRESS, DEMANDING} >> 4, 4);
        load;
        clock_bits({ADDRESS, DEMANDING}, 4);
        load;
        check("frame split by SLOAD", RELAXED);

        // sload without a frame
        send(MODERATE);
        load;
        check("SLOAD without a frame", MODERATE);
        send(DEMANDING);
        check("demanding after one SLOAD without a frame", DEMANDING);
        load;
        load;
        check("two SLOADs without a frame", DEMANDING);
        send(MODERATE);
        check("moderate after two SLOADs without a frame", MODERATE);

        $display("mode_register: %0d checks, %0d failed", checks, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
