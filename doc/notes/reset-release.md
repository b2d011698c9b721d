# Reset release of the sequencer

rst_n comes from the chip's power-on reset and is asynchronous to clk, but it went straight to the asynchronous
reset of the 21 flops of autoload_seq that have one, and the SDC timed it as an input launched on clk. A release close to a
rising edge could then let some registers leave reset at that edge and others one edge later, so en, a and count could
start the autoload out of step.

rst_n now clears a two-flop synchroniser (reset_sync) at once, and its second flop resets every register, so all of
them leave reset at the same edge of the gated clock. rst_n is a false path in the SDC. The autoload starts two edges
later than before, and the reset test releases rst_n at four phases of the clock and checks the whole autoload after
each. The choice of the gated clock for the synchroniser and its figures are in the document autoload_seq, under
Reset.
