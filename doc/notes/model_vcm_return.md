# Model currents returned through vcm

The first model read f0 7 to 10.6% high at codes 0 to 32 at tt, and 1.9% high at code 63 (`signoff sim signoff/lowbiq.toml model --corner tt`), although the parameters that the bench had identified reproduced the extracted core's node voltages to four digits when the node equations were solved again by hand.

## Cause

The module returned the OTA's, the buffer's and the output conductance's currents to `vcm`, the level they are referred to. The bench drives `vcm` through 50 Ohm, as every bench does, and the buffer's signal current of a few mA at 20 MHz moved it by about 0.16 V, which the model then fed back into the filter. In the circuit those currents return through vdd and vss, and the `vcm` pin only carries the replica and well currents.

## Fix

Every current now flows to `vss`, and `vcm` is only sensed. The worst error fell to 0.24% at tt with the same parameters. The port table in the note on the Verilog-A model says that `vcm` is a reference only.
