# Bias: vbp moves when settle falls

Operating points of the bias with the DAC at code 0 (scratch runs, schematic) put vbp 3.8 mV above vref at tt and 8.4 mV at ss once `settle` is low, and 0.01 mV without the DAC. The DAC's gate leakage flows through Rf: about 1.9 nA at tt, of which the base (2560 fins of 100 nm) drew 1.4 nA. The DAC's base current was 2.2% lower at tt and 4.2% lower at ss with the filter in place than with `settle` high, which is why bench bias read 749 uA at tt where bench dac read 766 uA.

The start-up sequence measures band, code and gain right after `settle` falls, so the loop then sees its current drift by that much with the filter's 20 us time constant. Tying the DAC units' gate area to this drop also ruled out longer DAC units (see the note "DAC: the major carry of the binary DAC"): four devices of 420 nm a unit moved vbp by 17 mV at tt and 32 mV at ss.

## Cause

Almost all of the leakage is gate-to-channel tunnelling in the DAC units (igcs and igcd of the BSIM-CMG cards), so it goes with the units' gate area. The edge terms and the pass switches add little. A shorter unit leaks less for two reasons: its gate is smaller, and it needs less gate drive for the same current.

## Fix

The DAC units and the bias replica went from 100 nm to 30 nm. Scratch operating points with the base still at 2560 units gave:

| Unit length | vbp - vref, tt | ss | ff | Current step, tt | ss | ff |
|---|---|---|---|---|---|---|
| 100 nm | 3.76 mV | 8.36 mV | 1.52 mV | -2.18% | -4.21% | -0.95% |
| 50 nm | 1.42 mV | 2.73 mV | 0.59 mV | -0.86% | -1.46% | -0.38% |
| 30 nm | 0.79 mV | 1.25 mV | 0.34 mV | -0.49% | -0.69% | -0.22% |
| 20 nm | 0.54 mV | 0.68 mV | 0.24 mV | -0.33% | -0.37% | -0.16% |

We stopped at 30 nm. The DAC's output noise with the filter in place stayed within 2% of the 100 nm design at 100 kHz, 1 MHz and 10 MHz (`.noise` at tt, codes 0 and 1023), because Rf still sets it. The headroom loss from 0.41 V to 0.45 V on iring fell at ss (2.40% against 3.38%). The unit's offset sensitivity rose a little (unit_sigma_pct 9.04% against 8.52% at tt), which moved the major carry figures by about 5%.

Bench bias now prints `settle_step_pct`, the step of the DAC current at code 0 between settle held and the filter in place, at the corner's own temperature: -0.42% at tt, -0.59% at ss and -0.19% at ff (schematic, base of 2112 units). The drift is a single exponential with the filter's time constant, and build/notes/dac.rst gives its course after settle falls.

Partly closed. The drift is five to seven times smaller, but not zero, and the loop model still has to carry it.
