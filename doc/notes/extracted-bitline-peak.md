# Bitline peak on the extracted channel

With the drawn channel in the column bench, the largest voltage across a blown fuse rose from 0.155 V on the
schematic to 0.186 V at tt, 1.80 V, 125 C. The peak comes at the end of a read of a blown cell: rel falls, ga rises
by about 0.4 V within 0.8 ns, the shunts' gate overlap lifts ds, and the cascodes pass the charge into the bitline.
The extraction adds about 30 fF between ds and the bitline (mostly the source and drain strips of the twelve
cascode devices and their drops) and about 10 fF between ga and the bitline, so the bitline moves further.

The bitline tracks of the legs now sit next to the reference bitline and a supply track, away from the ga and ds
tracks, and its metal4 spine lies between two bias lines. This cut the wiring coupling to ga from 10 fF to 6 fF; the
coupling to ds is in the cascodes themselves and stays. The peak is inside the 0.25 V limit at every point of the
column bench, at most 0.184 V at tt, 1.80 V, 125 C in the CI run on commit 4bcbab6, so no circuit change was made.
