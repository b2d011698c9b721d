`timescale 1ns/1ps

module sequencer_tb;

    localparam int WORDS = 16;
    localparam int RETRIES = 3;
    // edges from reset release to autoload_done: two through the reset synchroniser, en at the third, four wake
    // cycles, then a word every cycle
    localparam int RESET_EDGES = 2;
    localparam int AUTOLOAD_CYCLES = RESET_EDGES + 22;

    real period = 50.0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic read_en = 1'b0;
    logic [3:0] addr = 4'd0;

    wire [7:0] data;
    wire data_valid, autoload_done, read_error;
    wire en, rd, dvalid;
    wire [3:0] a;
    wire [7:0] dout;

    autoload_seq dut (
        .clk, .rst_n, .read_en, .addr,
        .data, .data_valid, .autoload_done, .read_error,
        .en, .rd, .a, .dout, .dvalid
    );

    fuse_core_model core (.clk, .en, .rd, .a, .dout, .dvalid);

    always begin
        #(period / 2.0) clk = ~clk;
    end

    // expected words
    logic [7:0] pattern [0:WORDS-1];

    initial begin
        int file, address, count;
        string line;
        logic [7:0] bits;
        file = $fopen("tests/cases/pattern.txt", "r");
        if (file == 0) begin
            $display("sequencer_tb: cannot open tests/cases/pattern.txt");
            $fatal(1);
        end
        for (int i = 0; i < WORDS; i++)
            pattern[i] = 8'bx;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#")
                continue;
            count = $sscanf(line, "%d %b", address, bits);
            if (count == 2 && address >= 0 && address < WORDS)
                pattern[address] = bits;
        end
        $fclose(file);
        for (int i = 0; i < WORDS; i++)
            if ($isunknown(pattern[i])) begin
                $display("sequencer_tb: word %0d missing from the pattern", i);
                $fatal(1);
            end
    end

    // what the chip and the core see at each rising edge
    int cycle = 0;
    int valid_count = 0;
    int error_count = 0;
    int start_count = 0;
    logic [7:0] valid_word [0:63];
    int valid_cycle [0:63];
    int error_cycle [0:63];
    logic [3:0] start_address [0:63];
    int start_cycle [0:63];
    int en_rise_cycle = -1;
    logic en_before = 1'b0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (data_valid === 1'b1 && valid_count < 64) begin
            valid_word[valid_count] = data;
            valid_cycle[valid_count] = cycle;
            valid_count++;
        end
        if (read_error === 1'b1 && error_count < 64) begin
            error_cycle[error_count] = cycle;
            error_count++;
        end
        if (en === 1'b1 && rd === 1'b1 && start_count < 64) begin
            start_address[start_count] = a;
            start_cycle[start_count] = cycle;
            start_count++;
        end
        if (en === 1'b1 && en_before !== 1'b1)
            en_rise_cycle = cycle;
        en_before = en;
    end

    // gated clock edges, to see that power-down stops it
    int gated_edges = 0;
    always @(posedge dut.clock_gate.GCLK)
        gated_edges++;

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

    task automatic clear_log();
        valid_count = 0;
        error_count = 0;
        start_count = 0;
        en_rise_cycle = -1;
    endtask

    // inputs change a tenth of a period after the rising edge
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(period / 10.0);
    endtask

    task automatic reset_release(input real new_period);
        rst_n = 1'b0;
        read_en = 1'b0;
        addr = 4'd0;
        edges(2);
        period = new_period;
        edges(3);
        clear_log();
        rst_n = 1'b1;
    endtask

    task automatic wait_done(input int limit, output int cycles);
        int start;
        start = cycle;
        while (autoload_done !== 1'b1 && cycle - start < limit)
            edges(1);
        cycles = cycle - start;
        // the last word's data_valid is seen at the next edge
        edges(1);
    endtask

    task automatic wait_answer(input int valid_before, input int error_before, input int limit);
        int start;
        start = cycle;
        while (valid_count == valid_before && error_count == error_before && cycle - start < limit)
            edges(1);
    endtask

    // 16 words in order on consecutive cycles, reads back to back from word 0
    task automatic check_autoload(input int cycles);
        check(autoload_done === 1'b1, "autoload_done did not rise");
        check(cycles == AUTOLOAD_CYCLES, $sformatf("autoload took %0d cycles, expected %0d", cycles, AUTOLOAD_CYCLES));
        check(valid_count >= WORDS, $sformatf("%0d words presented, expected %0d", valid_count, WORDS));
        check(error_count == 0, $sformatf("%0d read errors", error_count));
        for (int i = 0; i < WORDS && i < valid_count; i++) begin
            check(valid_word[i] === pattern[i],
                  $sformatf("word %0d read %b, expected %b", i, valid_word[i], pattern[i]));
            if (i > 0)
                check(valid_cycle[i] == valid_cycle[i-1] + 1, $sformatf("word %0d not on the next cycle", i));
        end
        check(start_count >= WORDS, $sformatf("%0d reads started, expected %0d", start_count, WORDS));
        for (int i = 0; i < WORDS && i < start_count; i++)
            check(start_address[i] === i[3:0], $sformatf("read %0d started at address %0d", i, start_address[i]));
        check(en_rise_cycle >= 0 && start_count > 0 && start_cycle[0] - en_rise_cycle >= 4,
              "first read started before four wake cycles had passed");
    endtask

    // after the last answer: en low, data held, the gated clock stopped
    task automatic check_power_down(input logic [7:0] word);
        int edges_before;
        edges(2);
        check(en === 1'b0, "en still high after the read");
        check(data_valid === 1'b0 && read_error === 1'b0, "data_valid or read_error stuck high");
        edges_before = gated_edges;
        edges(6);
        check(gated_edges == edges_before, "the gated clock runs in power-down");
        check(data === word, $sformatf("data %b not held at %b in power-down", data, word));
        check(dout === 8'd0, "the core's dout is not cleared in power-down");
    endtask

    // one-cycle request, then the address changes
    task automatic user_read(input logic [3:0] word, input logic [3:0] next);
        read_en = 1'b1;
        addr = word;
        edges(1);
        read_en = 1'b0;
        addr = next;
    endtask

    initial begin
        int cycles;
        logic [7:0] held;

        // autoload at 20 MHz
        case_name = "autoload_20mhz";
        reset_release(50.0);
        wait_done(200, cycles);
        check_autoload(cycles);
        check_power_down(pattern[WORDS-1]);

        // one-cycle user read of word 5 whose address then changes to 9
        case_name = "user_read";
        clear_log();
        user_read(4'd5, 4'd9);
        wait_answer(0, 0, 40);
        check(valid_count == 1 && valid_word[0] === pattern[5],
              $sformatf("%0d answers, word %b, expected %b", valid_count, valid_word[0], pattern[5]));
        check(error_count == 0, "read error");
        check(start_count == 1 && start_address[0] === 4'd5, "the core did not read address 5 once");
        check(start_count > 0 && en_rise_cycle >= 0 && start_cycle[0] - en_rise_cycle >= 4,
              "user read started before the wake");
        check_power_down(pattern[5]);

        // a second request during the wake of a user read waits for the first
        case_name = "read_during_user_wake";
        clear_log();
        user_read(4'd6, 4'd0);
        edges(1);
        user_read(4'd14, 4'd1);
        wait_answer(0, 0, 40);
        wait_answer(1, 0, 40);
        check(valid_count == 2, $sformatf("%0d answers, expected 2", valid_count));
        check(valid_word[0] === pattern[6] && valid_word[1] === pattern[14], "words 6 and 14 not answered in order");
        check_power_down(pattern[14]);

        // autoload at 5 MHz
        case_name = "autoload_5mhz";
        reset_release(200.0);
        wait_done(200, cycles);
        check_autoload(cycles);
        check_power_down(pattern[WORDS-1]);

        // read_en during the autoload, served after it
        case_name = "read_during_autoload";
        reset_release(50.0);
        edges(RESET_EDGES + 12);
        user_read(4'd12, 4'd3);
        wait_done(200, cycles);
        cycles = cycles + RESET_EDGES + 12 + 1;
        check_autoload(cycles);
        wait_answer(WORDS, 0, 40);
        check(valid_count == WORDS + 1 && valid_word[WORDS] === pattern[12],
              $sformatf("request during autoload not served with word 12 (%0d answers)", valid_count));
        check_power_down(pattern[12]);

        // read_en during the wake after reset, served after the autoload
        case_name = "read_during_wake";
        reset_release(50.0);
        edges(RESET_EDGES + 2);
        user_read(4'd13, 4'd2);
        wait_done(200, cycles);
        cycles = cycles + RESET_EDGES + 2 + 1;
        check_autoload(cycles);
        wait_answer(WORDS, 0, 40);
        check(valid_count == WORDS + 1 && valid_word[WORDS] === pattern[13],
              $sformatf("request during the wake not served with word 13 (%0d answers)", valid_count));
        check_power_down(pattern[13]);

        // a user read whose first two attempts end without dvalid
        case_name = "retried_read";
        clear_log();
        core.failing_reads = 2;
        user_read(4'd3, 4'd4);
        wait_answer(0, 0, 60);
        check(valid_count == 1 && valid_word[0] === pattern[3], "retried read did not return word 3");
        check(error_count == 0, "read error on a read that succeeded on retry");
        check(start_count == 3, $sformatf("%0d attempts, expected 3", start_count));
        check_power_down(pattern[3]);

        // a user read whose dvalid never comes
        case_name = "failed_read";
        clear_log();
        held = data;
        core.failing_reads = 1000;
        user_read(4'd7, 4'd8);
        wait_answer(0, 0, 60);
        check(error_count == 1 && valid_count == 0, $sformatf("%0d errors and %0d words, expected one error",
                                                             error_count, valid_count));
        check(start_count == RETRIES + 1, $sformatf("%0d attempts, expected %0d", start_count, RETRIES + 1));
        check_power_down(held);
        core.failing_reads = 0;

        // autoload with a few failing reads, each word still right
        case_name = "autoload_retries";
        reset_release(50.0);
        core.failing_reads = 3;
        wait_done(200, cycles);
        check(autoload_done === 1'b1, "autoload_done did not rise");
        check(valid_count == WORDS && error_count == 0,
              $sformatf("%0d words and %0d errors, expected %0d words", valid_count, error_count, WORDS));
        for (int i = 0; i < WORDS && i < valid_count; i++)
            check(valid_word[i] === pattern[i], $sformatf("word %0d read %b", i, valid_word[i]));
        check_power_down(pattern[WORDS-1]);
        core.failing_reads = 0;

        // autoload on a core that never answers ends
        case_name = "autoload_no_answer";
        reset_release(50.0);
        core.failing_reads = 100000;
        wait_done(400, cycles);
        check(autoload_done === 1'b1, "autoload never ended");
        check(error_count == WORDS && valid_count == 0,
              $sformatf("%0d errors and %0d words, expected %0d errors", error_count, valid_count, WORDS));
        check_power_down(8'd0);
        core.failing_reads = 0;

        // reset in the middle of autoload, then a whole autoload
        case_name = "reset_in_autoload";
        reset_release(50.0);
        edges(RESET_EDGES + 11);
        #(period / 4.0);
        rst_n = 1'b0;
        // the gate-level view clears its outputs two flop delays after rst_n, through the synchroniser
        #(3.0);
        check(en === 1'b0 && rd === 1'b0 && a === 4'd0, "core outputs not cleared by reset");
        check(data === 8'd0 && data_valid === 1'b0 && autoload_done === 1'b0 && read_error === 1'b0,
              "chip outputs not cleared by reset");
        edges(3);
        clear_log();
        rst_n = 1'b1;
        wait_done(200, cycles);
        check_autoload(cycles);
        check_power_down(pattern[WORDS-1]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs ends here
    initial begin
        #(2_000_000.0);
        $display("sequencer_tb: watchdog expired in %s", case_name);
        $fatal(1);
    end

endmodule
