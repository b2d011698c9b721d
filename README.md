# pistil-fuse

pistil-fuse is the read path and 16-word by 8-bit eFuse array that holds the trim of an automotive sensor
interface chip, on SKY130 1.8 V devices. The chip loads its trim from the array at power-up, so every bit must read
correctly from 1.60 V to 1.98 V and from -40 C to 125 C under mismatch.

Each bit is read by comparing the current of its fuse with that of a matched reference leg. A flipped voltage
follower (FVF) clamps the bitline at 0.10 V, so no fuse sees more than 0.25 V, and its shunt device carries the cell
current. A 1:4 copy of the shunt current, held accurate by a local feedback loop on the copy's drain, develops a sense
voltage on a resistor load. The reference leg is the same circuit on a 2 kohm res_high_po resistor in series with a
replica of the select device, so the trip resistance is about 2.1 kohm, select device included. A StrongARM latch
compares the two sense nodes. An intact fuse (about 400 ohm) reads 0 and a blown fuse (5 kohm or more) reads 1.

## Block diagram

```
 clk rd en addr[3:0]                                      iref (10 uA in)
    |                                                         |
    |        +------------+ ck, wlen       +-------------+ +----------+ vclamp vcasp pbias nbias
    +------->| read_timer |--------------->| row_decoder | | bias_gen |---------------------------+
    |        |            |<-- done[7:0]   | 17 x        | +----------+                           |
    |        +------------+                | wl_driver   |                                        |
    |          | rel sae dvalid            +-------------+                                        |
    |          |                              | wl[15:0]   | wr                                   |
    |          |                     +--------------+      |   8 x sense_channel                  |
    |          |                     | 16 x 8       |      |  +---------------------------------+ |
    |          |                     | fuse_bit     |--bl--+->| fvf_clamp -> boost_mirror -> snf |<+
    |          +-------------------->| array        |      +->| fvf_clamp -> boost_mirror -> snr |
    |                                +--------------+         |   (ref_branch on rl)  boost_amp |
    |                                                         |   sense_latch(snr, snf)         |--> dout[j], done[j]
    |                                                         +---------------------------------+
```

## Results

RESULTS_TABLE

## Running it

The main job is the typical read of the whole array, which prints each of the 16 words against the pattern:

```
make read
```

The project's own tests (the trip finder, the phase-margin and read checkers, and the array generator's check):

```
make test
```

`make signoff` runs the whole sign-off, as CI does, and `.ci/run` is the CI script.

The sign-off command `signoff` must be installed on the machine, with ngspice, Tcl and the SKY130 kit under
`$PDK_ROOT`. It is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. Until every part
of the specification is built, its last line is `SIGNOFF OPEN`, and `signoff/pending` lists what is open.
