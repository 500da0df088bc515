# Model bench: the TDC fit stopped at ff with a looser truncation tolerance

To save CPU the model bench's TDC fit was run at trtol=3 in place of 1. A scratch fit at tt read the same nine words, with the timeout and the PFD reset within 0.2%, in 31% less CPU. In the next CI run the fit stopped at ff, 10.7 ns in, with "Timestep too small" on the reference's source node (ref_pad), so the model bench gave no figures at ff (model bench, ff, schematic). The fit went back to trtol=1. The lesson for later tolerance changes is to try them at every corner before they go in.
