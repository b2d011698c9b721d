`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int RANDOM_CYCLES = 400;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'bx;
    logic read_en = 1'bx;
    logic [3:0] addr = 4'bx;
    logic [7:0] dout = 8'bx;
    logic dvalid = 1'bx;

    wire [7:0] data;
    wire data_valid, autoload_done, read_error;
    wire en, rd;
    wire [3:0] a;

    autoload_seq dut (
        .clk, .rst_n, .read_en, .addr,
        .data, .data_valid, .autoload_done, .read_error,
        .en, .rd, .a, .dout, .dvalid
    );

    always begin
        #(PERIOD / 2.0);
        if (clock_running)
            clk = ~clk;
    end

    wire [18:0] outputs = {data, data_valid, autoload_done, read_error, en, rd, a};

    // every output checked at each change and every quarter period once reset has acted
    logic armed = 1'b0;
    int samples = 0;
    int reset_unknowns = 0;

    task automatic sample(input string when);
        samples++;
        if ($isunknown(outputs)) begin
            reset_unknowns++;
            if (reset_unknowns <= 10)
                $display("unknown output %b at %0.1f ns, %s", outputs, $realtime, when);
        end
    endtask

    always @(outputs)
        if (armed)
            #0 sample("on a change");

    always begin
        #(PERIOD / 4.0);
        if (armed)
            sample("periodic");
    end

    int seed = 20240611;

    task automatic random_inputs();
        read_en = ($random(seed) & 7) == 0;
        addr = $random(seed);
        dout = $random(seed);
        dvalid = ($random(seed) & 3) != 0;
    endtask

    task automatic unknown_inputs();
        read_en = 1'bx;
        addr = 4'bx;
        dout = 8'bx;
        dvalid = 1'bx;
    endtask

    // inputs change a tenth of a period after the rising edge
    task automatic random_cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 10.0);
            random_inputs();
        end
    endtask

    initial begin
        // reset asserted at power-up with unknown inputs and the clock running; it acts within 2 ns
        #(1.0);
        rst_n = 1'b0;
        #(2.0);
        armed = 1'b1;
        #(5 * PERIOD);

        // unknown inputs, the clock stopped, then running again, still in reset
        clock_running = 1'b0;
        #(3 * PERIOD);
        clock_running = 1'b1;
        #(3 * PERIOD);

        // release with random inputs
        @(posedge clk);
        #(PERIOD / 10.0);
        random_inputs();
        rst_n = 1'b1;
        random_cycles(RANDOM_CYCLES);

        // reset in the middle of activity, unknown inputs while it is held
        #(PERIOD / 3.0);
        rst_n = 1'b0;
        unknown_inputs();
        #(4 * PERIOD);
        @(posedge clk);
        #(PERIOD / 10.0);
        random_inputs();
        rst_n = 1'b1;
        random_cycles(RANDOM_CYCLES);

        // idle after autoload with quiet inputs, the gated clock stopped
        read_en = 1'b0;
        dvalid = 1'b0;
        #(20 * PERIOD);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
