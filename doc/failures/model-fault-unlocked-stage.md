# Model bench: a loop that lost lock stopped the whole bench

With the bias fault planted (Rf written 2k for 2meg), the CI run's model bench gave 5.90 ps of jitter at tt and 6.00 ps at ss, but stopped at ff with "the response case 21300 did not end in lock". A bench that exits with an error prints no figure at all, so the fault counted as a crash and not as a catch. Run alone at ff, the faulted bench also lost lock in its locked jitter runs, and its cold start ran past 6 us at tt and ff (6.40 us, the end of the run). Scratch copies with Rf at 200k and 20k (model bench, ss and ff) moved the jitter only to 4.31 and 4.83 ps at ss, because the DAC's quantization (2.7 ps at tt) dominates the budget once the vbp pole is anywhere below the band.

A loop that does not lock is a result of the design, not a failed simulation. The model bench now runs the phase-modulation stage and the jitter stage each on its own: a stage whose loop does not lock prints none of its figures, so their rows fail for want of a value, and the bench counts it in `unlocked_stages`, which the own row `model_stages_locked` holds at 0. The fault is now aimed at `cold_lock`, which the bench prints at every corner before those stages.
