`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic       range = 1'bx;
    logic [7:0] code = 8'bx;
    logic [7:0] q;
    logic       range_q;

    logic   running = 1'b0;
    integer seed = 29;
    integer samples = 0;
    integer unknowns = 0;

    dac8_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (load),
        .code    (code),
        .range   (range),
        .pd      (1'b0),
        .q       (q),
        .range_q (range_q)
    );

    // 50 MHz, with a rising first edge out of x
    always #10 if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    task automatic sample;
        logic [8:0] outputs;
        outputs = {range_q, q};
        for (int index = 0; index < 9; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknowns++;
        samples++;
    endtask

    function automatic logic pick_bit;
        case ($unsigned($random(seed)) % 4)
            0: pick_bit = 1'bx;
            1: pick_bit = 1'bz;
            default: pick_bit = $random(seed);
        endcase
    endfunction

    function automatic logic [7:0] pick_code;
        case ($unsigned($random(seed)) % 4)
            0: pick_code = 8'bx;
            1: pick_code = 8'bz;
            default: pick_code = $random(seed);
        endcase
    endfunction

    task automatic scramble(input logic load_high);
        code = pick_code();
        range = pick_bit();
        load = load_high ? 1'b1 : pick_bit();
    endtask

    // release with load low, then look right after it and after the next rising edge
    task automatic release_at(input integer offset);
        @(posedge clk);
        #(offset);
        load = 1'b0;
        rst_n = 1'b1;
        #0.5 sample();
        @(posedge clk);
        #0.5 sample();
    endtask

    // asserted `offset` ns after a rising edge and held for `cycles` more edges
    task automatic pulse(input integer offset, input integer cycles, input integer release_offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #0.5 sample();
        repeat (cycles) begin
            scramble(1'b1);
            @(posedge clk);
            #0.5 sample();
            scramble($random(seed));
            #4 sample();
        end
        release_at(release_offset);
    endtask

    task automatic load_known(input integer count);
        repeat (count) begin
            @(negedge clk);
            load = 1'b1;
            code = $random(seed);
            range = $random(seed);
        end
        @(negedge clk);
        load = 1'b0;
    endtask

    initial begin
        // unknown inputs, clock stopped, then an asynchronous assertion
        #3;
        rst_n = 1'b0;
        #0.5 sample();
        repeat (4) begin
            #2 scramble(1'b0);
            #1 sample();
        end

        // held in reset with the clock running and load high
        running = 1'b1;
        repeat (12) begin
            scramble(1'b1);
            @(posedge clk);
            #0.5 sample();
            scramble(1'b1);
            #3 sample();
        end
        release_at(17);

        // asserted between edges while loading, released 1 ns either side of an edge
        load_known(6);
        load = 1'b1;
        pulse(7, 3, 19);
        load_known(4);
        load = 1'b1;
        pulse(3, 2, 1);

        // asserted together with a rising edge
        load_known(3);
        load = 1'b1;
        code = 8'bx;
        pulse(0, 1, 12);

        // shorter than one period, between two edges
        load_known(3);
        @(posedge clk);
        #4 rst_n = 1'b0;
        #0.5 sample();
        #5 rst_n = 1'b1;
        #0.5 sample();

        // seeded offsets and lengths
        repeat (24) begin
            load_known(1 + $unsigned($random(seed)) % 4);
            load = $random(seed);
            pulse(1 + $unsigned($random(seed)) % 19, $unsigned($random(seed)) % 4,
                  1 + $unsigned($random(seed)) % 19);
        end

        running = 1'b0;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
