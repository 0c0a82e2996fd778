# Fanout of the clock tree's root

With clusters of 8 and CTS_BUF_DISTANCE at 100 um, the tree builder put 16 leaf buffers under a single root buffer, and `report_check_types -max_fanout` on the final database showed it at a fanout of 16 against the Liberty limit of 8. The block is only about 190 um wide, so a distance of 100 um added no level between the root and the leaves. At 50 um the tree has 27 buffers, no pin above a fanout of 8 and the same skew of about 0.35 ns. A distance of 25 um also worked but made the tree deeper. The fanout does not enter the flow's figures, which count routing and layout violations only.
