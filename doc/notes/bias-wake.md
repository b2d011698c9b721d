# Bias wake with eight columns

With every bias branch at 10 or 20 uA, pbias and vcasp slewed from vdd onto the gates of eight columns (about 2 pF and 5 pF) in well over 200 ns at ss, 1.60 V, -40 C, and nbias, charged by iref alone, onto about 4.5 pF in about 360 ns.

The pbias branch now runs at 40 uA (four reference units) and the vcasp replica at 60 uA (three cascode units above 4.17 kohm), and the bleed sink is 8/1 instead of 16/2, which cuts the nbias load to about 1.5 pF. Eight columns now reach 1% of their final bias within 196 ns at ss, -40 C (vcasp last, nbias at 153 ns) and 158 ns at ff, 125 C. That meets the 200 ns wake time with little margin, and iref (10 uA) still limits nbias.
