# Drops that meet on a shared track in the drawn bias

The first drawing of the bias failed DRC with 8 errors. Two were Metal1 notches (M1.b) and one a Via1 spacing error (V1.b), all on the vdd track that a pmos row's terminals share with the gates of the row below. A dummy's gate riser came up from below 0.15 um beside a source drop that came down from above, and each landed with its own via. The other five were Metal2 tracks shorter than the minimum area (M2.d), where a net's only drop sat under its own spine.

## Fix

Drops of one net that land less than 0.4 um apart on a track are bridged with Metal1 over the track, and only the first of them gets a via. Every Metal2 track is drawn at least 0.6 um long. DRC is clean after both changes, and LVS matches.
