# Ring frequency depends on how the transient starts

**Seen.** The ring deck of the noise budget (schematic, tt, band 2, code 783) ran at 5.112 GHz, while
the ring point of the loop bench gives 5.000 GHz at the same band and code, 2.2% or about 110 LSB
lower. The two decks hold the same blocks, and the divider, held in reset or running, moved the
loop bench's figure by less than 0.01%.

**Cause.** The loop bench starts its transient from `.ic` values of an operating point with `uic`.
The first time step then leaves that point (iring fell from 0.366 V to 0.053 V at 25 fs), and the
kick couples through the DAC's gate capacitance onto vbp. vbp sits on the 10 pF filter capacitor
behind 2 Mohm, so it stays about 5 mV high (0.3701 V against 0.3647 V at 0.3 ns) for the whole run,
and the DAC gives less current. The noise deck started from the same `.ic` values with `uic` ran at
5.009 GHz (0.35 to 1.0 ns). Started from ngspice's own operating point, vbp moved by only 0.2 mV
when the ring was released.

**Fix.** The noise decks let ngspice solve the operating point with the ring in reset, so the bias is
settled as it is after the start-up sequence. `device_noise` also moves the given code onto 5 GHz in
its own deck by one secant step (at tt the code 783 became about 677). The start of the loop and
model benches' ring fits is open with their owners, because their codes and Kdco are taken at a vbp
5 mV away from its settled value.
