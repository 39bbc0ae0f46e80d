# Notch between two stubs of one net

Where a device below a channel and a device above it reach the same track, their metal1 stubs ended side by side, 0.125 um apart. Both belong to one net and meet through metal2, but metal1 spacing is checked regardless of the net, so both Magic (met1.2) and KLayout (m1.2) flagged the gap.

Two stubs of one net that end within 0.6 um of each other are now joined by a metal1 patch across the track, and only one via1 is drawn there. Two overlapping via1 cuts had first been drawn at such a joint, which KLayout reports as one cut longer than 0.15 um (via.1a_b).
