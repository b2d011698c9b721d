# Supply current from two runs

The supply bench once held the macro and the sequencer's transistors in one 1400 ns run, so the sequencer's 1636
devices were evaluated at every step of the macro's wake and reads. It now sums three runs: the macro in power-down,
the macro reading from its ports, and the sequencer alone beside a stand-in core. Three problems were met on the way.

Device bypass does not hold for leakage. With `.option bypass=1` the macro's power-down current at tt, 1.80 V, 27 C
was 0.028 uA in a run that stopped after the power-down window and 0.115 uA in one that went on to the reads, against
0.065 uA without bypass and 0.064 uA in the sign-off run on commit 4285852. The power-down run therefore has no
bypass. ngspice's `option bypass=1` between a `stop` and a `resume` did not take effect (the run took as long as one
without bypass and gave its read current), so bypass cannot be turned on for the reads of the same run.

An XSPICE stand-in core (a d_dff on rd and a d_and with a window) made ngspice lower trtol from 7 to 1 for the whole
run, which then took 182 s at tt against 121 s with the stand-in below. A lossless line in its place, to delay rd by one cycle, made ngspice add a breakpoint
for every delayed corner of the waveform, and the run crawled at steps near 0.1 ps. The stand-in now delays rd
through an rc whose voltage crosses half the supply 54 ns after rd does, and a behavioural source gives dvalid as
the product of that level and a window pulse, so the run has only analog devices.

The stand-in answers every request of the sequencer one cycle later, as the core does, because its dvalid follows
the sequencer's own rd, so its run needs no change when the autoload starts later after reset.
