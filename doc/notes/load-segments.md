# Sense load segments

The first drawing of the two 64 kohm sense loads split each one into eight segments of res_high_po_0p69, interleaved
with the other load's. LVS refused it: the extracted lengths added up to 126.08 um against the schematic's 133.9 um,
more than the 1% that the match allows.

Each segment carries its own head resistance at both ends, so eight segments that give the schematic's resistance
must be shorter in total than one resistor of the same value. The resistance and the summed length can agree within
their limits only with few segments.

Each load is now two segments of 66.39 um, arranged D A B B A D between dummy segments. The extracted string gives
the schematic's resistance within 0.05% at tt, ss and ff in a DC run at 1 uA, and the summed length of 132.78 um is
0.84% short of the schematic's, inside the match.
