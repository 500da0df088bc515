# Model: a divided edge at the same instant as the reference edge was lost

Seen: a preset run started with no phase step had no phase error in its first cycle, and the test
of the ring's drift in `tests/test_model_run.py` read NaN there.

Cause: the harness paired a divided edge with the reference before handling a reference edge at
the same tick, so the edge went to the slot of the next cycle, which the reference edge then
cleared.

Fix: the reference edge is handled first and the divided edge is paired afterwards, so a tie
belongs to the new cycle.
