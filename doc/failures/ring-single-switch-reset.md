# Ring: a reset on one node left the latched state in place

The first reset pulled p0 low through one NMOS while rst was high. We started the ring from its latched common-mode state (even nodes low, odd nodes high, set by .ic) in a scratch transient deck at tt with 0.75 mA of ideal current into iring, band 8, every node loaded by its bank, phase buffer and tap buffer, and pulsed rst from 0.5 ns to 0.73 ns. The ring never moved: at 3 ns the even nodes sat at 0.021 V, the odd ones at 0.322 V and iring at 0.35 V, and no edge reached the phase buffer output. Holding p0 low is exactly what the latched state already does (p0 is an even node and every main inverter agrees with the pattern), so the switch had nothing to undo. The fix holds p4, the complement of p0, high at the same time through a PMOS from iring driven by an inverted rst made inside the ring. That state disagrees with the drivers of both p0 and p4, so the ring must run on release. In the same deck the fixed reset launched the first phase buffer edge 0.12 ns after release, and the start-up benches now check both the zero-supply start (benches/startup.sp) and the release from the latched state (benches/startup_latched.sp).
