// ============================================================================
// secded_tb.v          random check of the SECDED block
// ============================================================================
`timescale 1ns / 1ps

module secded_tb;
    parameter integer CYCLES = 1000;
    parameter integer PERIOD = 20000;
    parameter integer SEED   = 1305;

    reg         clk;
    reg  [31:0] tx_data;
    reg  [38:0] rx_word;
    wire [6:0]  tx_check;
    wire [6:0]  rx_syndrome;

    slidx_ntv_secded dut (
        .clk         (clk),
        .tx_data     (tx_data),
        .rx_word     (rx_word),
        .tx_check    (tx_check),
        .rx_syndrome (rx_syndrome));

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    // Hamming checks 0 to 5 are the XOR of the positions of the data bits
    // that are set, because check k covers the positions with bit k set.
    function [5:0] hamming(input [31:0] data);
        integer position;
        integer index;
        begin
            hamming = 6'b0;
            index = 0;
            for (position = 1; index < 32; position = position + 1) begin
                if ((position & (position - 1)) != 0) begin
                    if (data[index])
                        hamming = hamming ^ position;
                    index = index + 1;
                end
            end
        end
    endfunction

    function [6:0] encode(input [31:0] data);
        reg [5:0] checks;
        begin
            checks = hamming(data);
            encode = {^data ^ ^checks, checks};
        end
    endfunction

    function [6:0] syndrome(input [38:0] word);
        syndrome = {^word, hamming(word[31:0]) ^ word[37:32]};
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    integer seed;
    integer kind;
    integer first;
    integer second;
    reg [31:0] data;

    // Codeword, one or two flipped bits, or a random word
    task next_inputs;
        begin
            tx_data = $random(seed);
            data = $random(seed);
            rx_word = {encode(data), data};
            kind = $unsigned($random(seed)) % 4;
            first = $unsigned($random(seed)) % 39;
            second = (first + 1 + $unsigned($random(seed)) % 38) % 39;
            case (kind)
                1: rx_word[first] = ~rx_word[first];
                2: begin
                    rx_word[first] = ~rx_word[first];
                    rx_word[second] = ~rx_word[second];
                end
                3: rx_word = {$random(seed), $random(seed)};
                default: ;
            endcase
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and comparison
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    integer step;
    integer cycles;
    integer mismatches;
    integer clean;
    integer odd;
    integer even;
    reg [6:0] check_next,    check_due;
    reg [6:0] syndrome_next, syndrome_due;
    reg [13:0] seen_low;
    reg [13:0] seen_high;

    // Inputs change on the falling edge and the outputs are registered twice,
    // so each falling edge compares the model of the inputs of two falling
    // edges before. Outputs at X or Z fail the case comparison.
    initial begin
        seed = SEED;
        tx_data = 32'b0;
        rx_word = 39'b0;
        cycles = 0;
        mismatches = 0;
        clean = 0;
        odd = 0;
        even = 0;
        seen_low = 14'b0;
        seen_high = 14'b0;

        for (step = 0; step < CYCLES + 2; step = step + 1) begin
            @(negedge clk);

            if (step >= 2) begin
                cycles = cycles + 1;
                if (tx_check !== check_due || rx_syndrome !== syndrome_due) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= 10)
                        $display("secded_tb: cycle %0d tx_check %b expected %b, rx_syndrome %b expected %b",
                            cycles, tx_check, check_due, rx_syndrome, syndrome_due);
                end
                seen_low = seen_low | ~{check_due, syndrome_due};
                seen_high = seen_high | {check_due, syndrome_due};
                if (syndrome_due == 7'b0)
                    clean = clean + 1;
                else if (syndrome_due[6])
                    odd = odd + 1;
                else
                    even = even + 1;
            end

            check_due = check_next;
            syndrome_due = syndrome_next;
            if (step < CYCLES) begin
                next_inputs;
                check_next = encode(tx_data);
                syndrome_next = syndrome(rx_word);
            end
        end

        // Coverage
        $display("secded_tb: syndromes %0d zero, %0d odd, %0d even and nonzero", clean, odd, even);
        if (clean == 0 || odd == 0 || even == 0 || ~seen_low != 14'b0 || ~seen_high != 14'b0) begin
            $display("secded_tb: %0d cycles, %0d mismatches", cycles, mismatches);
            $fatal(1, "secded_tb: FAIL, an output bit or a kind of syndrome never came up");
        end

        $display("secded_tb: %0d cycles, %0d mismatches", cycles, mismatches);
        if (mismatches != 0)
            $fatal(1, "secded_tb: FAIL");
        $finish(0);
    end
endmodule
