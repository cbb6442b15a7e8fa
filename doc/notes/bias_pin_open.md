# Bias: ibias pin left open

The first bias cell had the ibias pin and the diode's drain on different nets, so the diode set the tail gate from nothing and the VDIBA drew 20 uA in all. The VDIBA operating-point bench (`signoff sim signoff/lowbiq.toml vdiba_op --corner tt`) showed a buffer current of 3 nA and `z` at vdd.

The diode now sits on the ibias pin, which is also the tail gate, and the cell lost its separate tail port.
