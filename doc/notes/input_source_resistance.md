# Source resistance behind vin1 and vin3

`vin1` and `vin3` drive the bottom plates of C1 and C2. In the low-pass tie they carry no signal, but they are still the capacitors' return, so the 50 Ohm of the testbenches' sources sits in series with both capacitors. That resistance adds a zero at 1/(2 pi 50 Ohm 4.8 pF) = 663 MHz to each capacitor's admittance, a lead of 1.7 degrees at 20 MHz, which damps the loop.

At tt and code 30 on the extracted core, the low-pass Q is 1.08 with 1 Ohm sources, 1.00 with 50 Ohm and 0.93 with 100 Ohm, and f0 moves from 19.33 to 19.61 and 19.97 MHz. The band-reject notch is 27.8, 20.2 and 16.6 dB deep. The high-pass, whose input comes through C1 and its source, reads f0 1.9% below the low-pass with 1 Ohm and 5% below it with 50 Ohm. These are from `signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code=30 --at source_ohm=1,25,50,100 -j 2`.

The specification's filter rows (f0, span, Q, notch, THD and noise) are judged with 50 Ohm sources in `whole` and `span`, as the specification's rule on real source impedances asks. The `notch` stretch row, missed at 17.4 dB at ff_hot, and the `q` row therefore include this damping. We leave the testbenches as they are and give the dependence in the datasheet, so that an integrator with a stiffer drive expects a higher Q and a deeper notch. A drive much stiffer than 50 Ohm at the corners has not been run.
