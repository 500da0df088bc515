# Model: preset run read every word one cycle off

Seen: the first run of the loop filter around the model from a preset code (synthetic parameters
with the tt TDC step of 6.5 ps, N = 16, 14-step phase step) drove the code from 451 down to 392
over 120 cycles while the phase error grew to 240 steps, where the same start on transistors moves
the code up.

Cause: the reference was placed on the second divided edge, so the first divided edge reached the
PFD alone. It set the divided flop, and from then on the PFD paired each divided edge with the
reference edge after it, so every word read saturated with the divided clock first.

Fix: in a preset run the TDC model is held in reset until the first divided edge has passed. The
run now settles to within 1.6 steps in 40 cycles, and `tests/test_model_run.py` checks the first
word of a late and an early start.
