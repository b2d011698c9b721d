# Fuse node kick at the falling wordline

The column bench gave its highest fuse voltage, 0.232 V at ff, 1.98 V, -40 C (whole sign-off run, schematic), on blown cells at the end of their
read, not during it. The wordline fell in about 0.15 ns, and the gate-to-drain capacitance of the select device
pulled the node between the fuse and the select device below vss while the bitline stayed near 0.1 V, so for a
moment the fuse saw the bitline voltage plus the kick. A 5 kohm cell cannot discharge that node quickly.

The pull-down of wl_driver is now W=1 um instead of 6 um, so the wordline falls in about 1 ns. The rise, which sets
the access time, is unchanged. The column bench then gave 0.155 V at ff, 1.98 V, -40 C and 0.139 V at tt, 1.60 V,
-40 C (signoff sim, schematic). The next wordline rises a clock later, so the slower fall costs nothing.
