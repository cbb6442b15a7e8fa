# VDIBA: z away from the mirror's diode

After the tail was first changed from 150 uA to 105 uA, M3 and M4 no longer ran at M6's current density. `z` sat 40 mV below the diode node at tt and 52 mV at ff_hot, which put 1.6 to 2.4 mV of systematic offset at the OTA's input (`signoff sim signoff/lowbiq.toml vdiba_op`, figures `z_minus_diode_mv` and `ota_offset_mv`).

M3 and M4 must carry half the tail at the same current per micron as M6, so their width is (I_tail / 2) / I_buffer times M6's. With the tail at 150 uA and the buffer at 360 uA that is 22.5 um against 108 um. Every change of the tail or buffer ratio now changes M3 and M4 with it.

The mirror later moved to L = 1 um to lower its share of the OTA offset (see the note on f0 after calibration), while M6 stays at L = 0.5 um. Equal current density no longer gives equal |Vgs| across two lengths, so we size M3 and M4 for M6's |Vgs| at half the tail instead. At 72 um `z` sat 57 mV above the diode at tt, and at 120 um it sits within 17 mV over the five corners, with 0.55 mV or less of OTA offset (`signoff sim signoff/lowbiq.toml vdiba_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).

With the class AB pair the mirror carries about 26 uA at rest and swings from a few uA to several times that. It is back at M6's length and current density, 8.4 um by 0.5 um, because a 1 um mirror added about 2 degrees of lag at 20 MHz to gm and lowered the top of the span. `z` sits within 16 mV of the diode and the systematic offset is 0.28 mV or less (`signoff sim signoff/lowbiq.toml vdiba_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_rc_cold`).
