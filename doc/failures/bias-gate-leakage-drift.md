# Bias: vbp moves when settle falls

Operating points of the bias with the DAC at code 0 (scratch runs, schematic) put vbp 3.8 mV above vref at tt and 8.4 mV at ss once `settle` is low, and 0.01 mV without the DAC. The DAC's gate leakage flows through Rf: about 1.9 nA at tt, of which the base (2560 fins of 100 nm) draws 1.4 nA. The DAC's base current is 2.2% lower at tt and 4.2% lower at ss with the filter in place than with `settle` high, which is why bench bias reads 749 uA at tt where bench dac reads 766 uA.

The start-up sequence measures band, code and gain right after `settle` falls, so the loop then sees its current drift by that much with the filter's 20 us time constant. Tying the DAC units' gate area to this drop also ruled out longer DAC units (see the note "DAC: the major carry of the binary DAC"): four devices of 420 nm a unit moved vbp by 17 mV at tt and 32 mV at ss.

Open. The drop goes with Rf alone, so a smaller Rf needs a proportionally larger cap, and then a stronger replica to keep `bias_settle`.
