`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int RANDOM_CYCLES = 400;
    localparam int WORDS = 16;
    // rising edges after the release: two through the reset synchroniser, then the one that raises en
    localparam int EN_EDGE = 3;
    // edges from the one that raises en to the one that takes word 15
    localparam int LAST_WORD_EDGE = 21;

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

    int checks = 0;
    int failures = 0;
    string case_name = "";

    task automatic check(input logic passed, input string what);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // core stand-in: a read registered at one edge answers before the next with a word that names its address, and
    // holds it until 1 ns after that edge, as the core does; in power-down dout is cleared
    logic responding = 1'b0;
    logic started = 1'b0;
    logic [3:0] started_address = 4'd0;

    function automatic logic [7:0] word_at(input logic [3:0] address);
        return {~address, address};
    endfunction

    always @(posedge clk) begin
        started = en === 1'b1 && rd === 1'b1;
        started_address = a;
        #(1.0);
        if (responding) begin
            dvalid = 1'b0;
            dout = 8'd0;
        end
        #(0.6 * PERIOD - 1.0);
        if (responding && started) begin
            dout = word_at(started_address);
            dvalid = 1'b1;
        end
    end

    // what the chip and the core see at each rising edge
    int cycle = 0;
    int valid_count = 0;
    int start_count = 0;
    int error_count = 0;
    int en_rise_cycle = -1;
    int done_cycle = -1;
    logic [7:0] valid_word [0:31];
    logic [3:0] start_address [0:31];
    logic en_before = 1'b0;
    logic done_before = 1'b0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (data_valid === 1'b1 && valid_count < 32) begin
            valid_word[valid_count] = data;
            valid_count++;
        end
        if (read_error === 1'b1)
            error_count++;
        if (en === 1'b1 && rd === 1'b1 && start_count < 32) begin
            start_address[start_count] = a;
            start_count++;
        end
        if (en === 1'b1 && en_before !== 1'b1 && en_rise_cycle < 0)
            en_rise_cycle = cycle;
        if (autoload_done === 1'b1 && done_before !== 1'b1 && done_cycle < 0)
            done_cycle = cycle;
        en_before = en;
        done_before = autoload_done;
    end

    task automatic clear_log();
        valid_count = 0;
        start_count = 0;
        error_count = 0;
        en_rise_cycle = -1;
        done_cycle = -1;
    endtask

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

    // reset asserted between edges, with unknown inputs while it is held; every output must clear within 3 ns,
    // two flop delays of the gate-level view
    task automatic assert_reset();
        #(PERIOD / 3.0);
        rst_n = 1'b0;
        responding = 1'b0;
        unknown_inputs();
        #(3.0);
        check(outputs === 19'd0, $sformatf("outputs %b not cleared by reset", outputs));
        #(3 * PERIOD);
    endtask

    // release at a phase of the clock: 0 a quarter period before a rising edge, 1 at the edge, 2 just after it,
    // 3 at the falling edge; returns the cycle count at the release
    task automatic release_at(input int phase, output int release_cycle);
        read_en = 1'b0;
        addr = 4'd0;
        dout = 8'd0;
        dvalid = 1'b0;
        responding = 1'b1;
        @(posedge clk);
        case (phase)
            0: #(0.75 * PERIOD);
            1: @(posedge clk);
            2: #(0.2);
            3: #(PERIOD / 2.0);
        endcase
        clear_log();
        // at an edge in the same time step the count has not yet moved; that edge counts as the release's own
        release_cycle = phase == 1 ? cycle + 1 : cycle;
        rst_n = 1'b1;
    endtask

    // the autoload after a release: words 0 to 15 requested and presented in order, en at the third edge after
    // the release (the second or the third after one at the edge itself), autoload_done with word 15
    task automatic check_autoload(input int phase, input int release_cycle);
        int edges_to_en;
        repeat (EN_EDGE + LAST_WORD_EDGE + 4) @(posedge clk);
        #(PERIOD / 10.0);
        edges_to_en = en_rise_cycle - release_cycle;
        if (phase == 1)
            check(edges_to_en == EN_EDGE || edges_to_en == EN_EDGE - 1,
                  $sformatf("en rose %0d edges after the release", edges_to_en));
        else
            check(edges_to_en == EN_EDGE, $sformatf("en rose %0d edges after the release, expected %0d",
                                                    edges_to_en, EN_EDGE));
        check(done_cycle - en_rise_cycle == LAST_WORD_EDGE,
              $sformatf("autoload_done rose %0d edges after en", done_cycle - en_rise_cycle));
        check(start_count == WORDS, $sformatf("%0d reads started, expected %0d", start_count, WORDS));
        check(valid_count == WORDS, $sformatf("%0d words presented, expected %0d", valid_count, WORDS));
        check(error_count == 0, $sformatf("%0d read errors", error_count));
        for (int i = 0; i < WORDS; i++) begin
            if (i < start_count)
                check(start_address[i] === i[3:0], $sformatf("read %0d started at address %0d", i, start_address[i]));
            if (i < valid_count)
                check(valid_word[i] === word_at(i[3:0]),
                      $sformatf("word %0d presented as %b, expected %b", i, valid_word[i], word_at(i[3:0])));
        end
        check(en === 1'b0 && autoload_done === 1'b1, "not powered down after the autoload");
    endtask

    initial begin
        int release_cycle;

        // reset asserted at power-up with unknown inputs and the clock running; it acts within 3 ns
        #(1.0);
        rst_n = 1'b0;
        #(3.0);
        armed = 1'b1;
        #(5 * PERIOD);

        // unknown inputs, the clock stopped, then running again, still in reset
        clock_running = 1'b0;
        #(3 * PERIOD);
        clock_running = 1'b1;
        #(3 * PERIOD);

        // at each phase: a release and a whole autoload, reset from power-down, a release and reset again in the
        // middle of the autoload, then a release and a whole autoload
        for (int phase = 0; phase < 4; phase++) begin
            case_name = $sformatf("release_phase_%0d", phase);
            release_at(phase, release_cycle);
            check_autoload(phase, release_cycle);

            case_name = $sformatf("reset_in_power_down_phase_%0d", phase);
            assert_reset();
            release_at(phase, release_cycle);
            repeat (EN_EDGE + 12) @(posedge clk);

            case_name = $sformatf("reset_in_autoload_phase_%0d", phase);
            assert_reset();
            release_at(phase, release_cycle);
            check_autoload(phase, release_cycle);

            assert_reset();
        end

        // release with random inputs
        case_name = "random";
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
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
