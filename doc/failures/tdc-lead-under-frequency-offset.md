# TDC: wrong lead bits under a frequency offset

The plan relies on the PFD to keep the right sign for any frequency offset, so that a saturated word still pulls the loop the right way. The TDC bench runs fb at 1.15 and 0.87 times the reference period for 8 cycles each after its phase sweep, and at tt (schematic) 2 of those 16 cycles read the wrong lead bit. The lead bit comes from an arbiter between the two PFD flops, sampled with the word, and the wrong cycles fall where the divided edge slips past a reference edge. The cause has not been traced to a node yet. This is open: the row `tdc_sign_frequency` counts these cycles and stands on the pending list. In the locked loop the phase error stays far inside the line, so this case does not arise there.
