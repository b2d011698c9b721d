`timescale 1ns/1ps

// the core model against tests/cases/pattern.txt and the stand-in parameters (22 ns access, 2 ns hold)
module core_model_bench;

    logic clk = 0;
    logic en = 0;
    logic rd = 0;
    logic [3:0] a = 0;
    logic [7:0] dout;
    logic dvalid;

    fuse_core_model core (.clk, .en, .rd, .a, .dout, .dvalid);

    always #25 clk = ~clk;

    logic [7:0] pattern [0:15] = '{8'h00, 8'hff, 8'h55, 8'haa, 8'h01, 8'h02, 8'h04, 8'h08,
                                   8'h10, 8'h20, 8'h40, 8'h80, 8'h0f, 8'hf0, 8'h33, 8'hcc};
    int failures;

    task automatic check(input string name, input bit good);
        if (good)
            $display("ok %s", name);
        else begin
            $display("not ok %s (at %0.1f ns: dout %b, dvalid %b)", name, $realtime, dout, dvalid);
            failures++;
        end
    endtask

    realtime start_at;
    realtime valid_at;
    always @(posedge dvalid) valid_at = $realtime;

    initial begin
        bit good;
        failures = 0;

        // powered down
        rd = 1;
        repeat (3) @(posedge clk);
        #5 check("core_powered_down_idle", dout === 8'h00 && dvalid === 1'b0);

        // a read before the wake
        @(negedge clk);
        en = 1;
        a = 3;
        @(posedge clk);
        @(posedge clk);
        check("core_read_before_wake_unknown", dvalid === 1'b1 && $isunknown(dout));
        rd = 0;
        repeat (5) @(negedge clk);

        // back to back, each word taken at the second edge after it was driven
        good = 1;
        rd = 1;
        a = 0;
        @(negedge clk);
        for (int word = 1; word <= 16; word++) begin
            a = word[3:0];
            if (word == 16)
                rd = 0;
            @(posedge clk);
            if (dvalid !== 1'b1 || dout !== pattern[word - 1]) begin
                good = 0;
                $display("# word %0d read as %b with dvalid %b", word - 1, dout, dvalid);
            end
            @(negedge clk);
        end
        check("core_back_to_back_pattern", good);

        // a read driven after edge n starts at n+1, where the previous word is still out, and is taken at n+2
        repeat (2) @(negedge clk);
        rd = 1;
        a = 1;
        @(posedge clk);
        check("core_start_edge_previous_word", dout === pattern[15]);
        start_at = $realtime;
        @(negedge clk);
        a = 2;
        check("core_access_time", dvalid === 1'b1 && valid_at - start_at > 21.99 && valid_at - start_at < 22.01);
        @(posedge clk);
        check("core_second_edge_word", dvalid === 1'b1 && dout === pattern[1]);
        @(negedge clk);
        rd = 0;
        @(posedge clk);
        check("core_back_to_back_second_word", dvalid === 1'b1 && dout === pattern[2]);
        #1 check("core_valid_held_past_edge", dvalid === 1'b1);
        #1.5 check("core_valid_cleared_after_hold", dvalid === 1'b0 && dout === pattern[2]);

        // reads that end by the time-out
        repeat (2) @(negedge clk);
        core.failing_reads = 2;
        rd = 1;
        a = 13;
        repeat (2) @(negedge clk);
        rd = 0;
        @(posedge clk);
        check("core_failing_read_no_valid", dvalid === 1'b0 && dout === pattern[2] && core.failing_reads == 0);
        @(negedge clk);
        rd = 1;
        @(negedge clk);
        rd = 0;
        @(posedge clk);
        check("core_read_after_failures", dvalid === 1'b1 && dout === pattern[13]);

        // power-down in a read
        @(negedge clk);
        rd = 1;
        a = 1;
        @(posedge clk);
        #10 en = 0;
        #30 check("core_powered_down_in_read", dout === 8'h00 && dvalid === 1'b0);

        $display("%0d failures", failures);
        $finish;
    end

endmodule
