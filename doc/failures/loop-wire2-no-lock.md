# Loop: no lock with every wire load doubled

In release 0.1 the loop bench at tt with cwire doubled to 0.3 fF measured a TDC step of 10.5 ps instead of 6.5 ps and did not lock. The code stayed at its preset for 60 cycles and then moved down, while a late divided edge needs a higher code. The TDC word was not saved in that run.

## The node

The settling run now saves the TDC word, and the bench prints how its lead bit and mid-rise value read the phase error measured from the edges (`tdc_word_wrong_lead`, `tdc_word_gap_steps`). With the TDC of release 0.2 at doubled wire load the settling run again did not lock, at tt and at ss (loop bench, schematic, scratch runs): 105 and 82 of the 128 cycles after the first read the wrong lead bit. Every word read count 16, lead 0 and sat 1, a saturated early divided edge, while the divided edge was 149 ps (14 steps) late.

A 15 ns rerun of the same tt deck with the PFD nodes saved shows why. The behavioural divider's first edge comes at 0.18 ns, before the first reference edge, and sets the fb flop (`down`). The first reference edge sets `up`, the PFD resets, and `reset` falls again 123 ps after the reference edge. The divided edge of that period comes 149 ps after the reference edge, after the reset has released, so it sets `down` once more and holds it for the rest of the period. From then on each reference edge is paired with the divided edge of the period before it. The arbiter reports the divided clock first, the line runs from that stale edge into saturation, and the loop slows the ring, which makes the divided edge later still.

So no node of the TDC misbehaved. The bench starts with a stale divided edge in the PFD, and its 14-step phase step grew in picoseconds with the step, past the point where the PFD's reset releases after a stale pairing.

## Fix

The line was mended (note "TDC: step over 12 ps and code 0 two steps wide with every wire load doubled"), so the 14-step phase step at doubled wire load is 99 ps at tt, 137 ps at ss and 68 ps at ff. The settling run locks at every corner at both wire loads, and no cycle after the first reads the wrong lead bit (make wire2, and the loop bench at nominal load).

The bench's start still holds a stale divided edge. In the product the logic restarts the divider and times its second period so that the divided edge pairs with the edge that the PFD holds (design document, section "Start-up"), so this start belongs to the bench alone. Its margin is the time between the phase step and the release of the PFD's reset after the stale pairing:

| Corner | Nominal: release, phase step | Doubled: release, phase step |
|---|---|---|
| tt | 95 ps, 77 ps | 123 ps, 99 ps |
| ss | 130 ps, 110 ps | 173 ps, 137 ps |
| ff | 70 ps, 56 ps | 90 ps, 68 ps |

Scratch reruns of the first 10 ns of each settling deck, with the PFD nodes saved, schematic. A start without the stale edge would remove that limit and is left for a later release.

The bench first stopped with an error in that case, because it went on to the transistor run from a settling run that had not locked. It now prints locked = 0 and ends after the settling run when that run has not locked.
