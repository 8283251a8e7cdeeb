A silent comparator reported resolved
=====================================

Cause: the search kept the first word with the smallest ``|CNT_P - CNT_N|``, and a pair other than 10 or
01 counts for neither counter. A comparator whose outputs never formed a valid pair, for example a
latch stage that never regenerates, left every word at ``|D|`` = 0, so the first word was kept and resolved
rose. The Icarus test of a silent comparator failed and stood as a listed miss.

Fix: a word whose samples held no valid pair is no candidate. With no candidate the best ``|D|`` stays at
COUNT, a keeps the first word and resolved stays low. Words with some invalid pairs are still compared
on their valid ones, since a decision that has not settled at the sampling edge is most likely on a
nearly balanced word, the word the search is looking for.
