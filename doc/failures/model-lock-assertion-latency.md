# Model: lock assertion fired while loss of lock was still being counted

Seen: relock runs of the logic around the model (synthetic parameters, N = 16, ring speed stepped
by -2% to +2% after lock) reported 12 to 14 assertion failures each, all in the first cycles after
the step, of the kind "locked with the phase outside the TDC window".

Cause: the logic declares loss of lock after 8 saturated words within 16, so `locked` stays high for
several cycles after the phase has left the window. The assertion checked every single cycle.

Fix: the model fails a case only when `locked` stays high through more than 16 cycles in a row
with the phase outside the window or a slipped ring cycle. The same runs now report no failure.
