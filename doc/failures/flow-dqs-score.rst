DQS walk score longer than a core cycle
=======================================

What was seen
-------------

In the first OpenROAD flow of the byte's logic the worst setup slack after clock tree synthesis was -1.07 ns at the slow corner with the 5 % derate, at the DQS walk's best-score registers (``best_code``, ``best_clear``, ``best_distance``, ``best_walk`` in ``byte_train``). The flow's timing repair left it at -1.07 ns.

Cause
-----

``byte_train`` scored a DQS candidate and compared the score with the best in one 1.333 ns core cycle: the candidate's shift, each of the eight lanes' moved centre and its distance to a quadrant boundary, then the count of clear lanes and the least distance as chains over the eight lanes, then the comparison with the best. The path held about 2.4 ns of logic at the slow corner.

Fix
---

The score takes two register stages: each lane's distance, then the candidate's clear count, least distance and walk length. SCORE compares the score of the candidate that it set two cycles before, so it runs 66 cycles for the 64 candidates and keeps the same order and the same ties. The logic bench then ran its 15 cases with 0 failures and 0 unknown outputs after reset. In the next flow the score's registers met setup after the clock tree.
