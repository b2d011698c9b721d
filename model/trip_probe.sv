`timescale 1ns/1ps

// reads word 0 once after the wake, for a trip search with +fuse_ohm
module trip_probe;

    logic clk = 0;
    logic en = 0;
    logic rd = 0;
    logic [3:0] a = 0;
    logic [7:0] dout;
    logic dvalid;

    fuse_core_model core (.clk, .en, .rd, .a, .dout, .dvalid);

    always #25 clk = ~clk;

    initial begin
        #1 en = 1;
        repeat (5) @(negedge clk);
        rd = 1;
        @(negedge clk);
        rd = 0;
        @(posedge clk);
        $display("dvalid = %b dout = %b", dvalid, dout);
        $finish;
    end

endmodule
