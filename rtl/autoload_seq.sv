module autoload_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read_en,
    input  logic [3:0] addr,
    output logic [7:0] data,
    output logic       data_valid,
    output logic       autoload_done,
    output logic       read_error,
    output logic       en,
    output logic       rd,
    output logic [3:0] a,
    input  logic [7:0] dout,
    input  logic       dvalid
);

    localparam logic [1:0] RETRIES = 2'd3;

    logic       gated_clk;
    logic       in_flight;
    logic [1:0] count;
    logic       pending;
    logic [3:0] pending_addr;

    logic       en_next, rd_next, in_flight_next, pending_next, done_next;
    logic [3:0] a_next;
    logic [1:0] count_next;
    logic       accept, retry, answer;

    // clock gate, open until data_valid and read_error have fallen
    logic clock_on;
    assign clock_on = ~autoload_done | en | data_valid | read_error | read_en | pending;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(clock_on),
        .GCLK(gated_clk)
    );

    // a request while the core is busy waits, one deep
    assign accept = read_en & ~pending & (en | ~autoload_done);

    always_comb begin
        en_next      = en;
        rd_next      = rd;
        a_next       = a;
        count_next   = count;
        pending_next = pending | accept;
        done_next    = autoload_done;
        retry        = 1'b0;
        answer       = 1'b0;

        if (!en) begin
            // power-down, or the first edge after reset
            if (!autoload_done || read_en || pending) begin
                en_next    = 1'b1;
                count_next = 2'd0;
            end
            if (autoload_done && pending) begin
                a_next       = pending_addr;
                pending_next = 1'b0;
            end else if (autoload_done && read_en) begin
                a_next = addr;
            end
        end else if (!rd && !in_flight) begin
            // wake, four cycles with en high before the first request
            count_next = count + 2'd1;
            rd_next    = (count == 2'd3);
        end else if (!in_flight) begin
            // request issued, no word due at this edge
            if (!autoload_done)
                a_next = a + 4'd1;
            rd_next = ~autoload_done & (a != 4'd15);
        end else if (!dvalid && count != RETRIES) begin
            // retry; in autoload the word after it is in flight and is dropped
            retry      = 1'b1;
            count_next = count + 2'd1;
            rd_next    = 1'b1;
            if (!autoload_done)
                a_next = a - 4'd1;
        end else begin
            // word taken, or given up after its retries
            answer     = 1'b1;
            count_next = 2'd0;

            // the word taken is a - 1 in autoload, so a = 0 marks word 15
            if (autoload_done || a == 4'd0) begin
                done_next = 1'b1;
                if (pending) begin
                    // the waiting request goes straight to the core, which is awake
                    a_next       = pending_addr;
                    pending_next = 1'b0;
                    rd_next      = 1'b1;
                end else begin
                    en_next = 1'b0;
                    rd_next = 1'b0;
                end
            end else begin
                a_next  = a + 4'd1;
                rd_next = (a != 4'd15);
            end
        end
    end

    // the core starts a read at the edge after rd rises, and its word is taken at the edge after that
    assign in_flight_next = rd & ~retry;

    always_ff @(posedge gated_clk) begin
        if (accept)
            pending_addr <= addr;
    end

    // reset synchroniser
    // rst_n comes from the power-on reset, asynchronous to clk, so it clears every flop at once and is released through
    // these two flops. They run on the gated clock, which is open while autoload_done is low and so through reset and
    // its release, because on the free-running clk each would draw about 0.57 uA in power-down at ff, 1.98 V, out of
    // the 5 uA that the macro (1.82 uA) and the sequencer (0.45 uA) share.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            en            <= 1'b0;
            rd            <= 1'b0;
            a             <= 4'd0;
            in_flight     <= 1'b0;
            count         <= 2'd0;
            pending       <= 1'b0;
            autoload_done <= 1'b0;
            data          <= 8'd0;
            data_valid    <= 1'b0;
            read_error    <= 1'b0;
        end else begin
            en            <= en_next;
            rd            <= rd_next;
            a             <= a_next;
            in_flight     <= in_flight_next;
            count         <= count_next;
            pending       <= pending_next;
            autoload_done <= done_next;
            data_valid    <= answer & dvalid;
            read_error    <= answer & ~dvalid;
            if (answer && dvalid)
                data <= dout;
        end
    end

endmodule
