.subckt lowbiq_core vin1 vin2 vin3 out vcm ibias vdac clk cmp_en vc_bridge boot_park cmp vdd vss

* VDIBA AND BIAS
xbias ibias vcm vb5 vdd vss bias
xvdiba out vin2 z wn ibias vb5 vdd vss vdiba

* FILTER CAPACITORS
* 4.8 pF each, as four units of 1.2 pF, since the MIM generator draws at most 30 um a side. The signal
* node takes the top plate and the driven pin takes the bottom plate's parasitic.
XC1A out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1B out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1C out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC1D out vin1 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2A z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2B z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2C z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
XC2D z vin3 sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33

* TRIODE RESISTOR
* body is an isolated p-well on vcm. W/L 32 puts code 63 over 24 MHz at ss_hot on the extracted core,
* which reads about 4% under the schematic with its wire loads because Magic counts the metal4 over the
* MIM plates again.
XMR wn vc out vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GATE FEED
* 200 kOhm with 0.85 pF on vc puts the bootstrap corner near 1 MHz, 14 dB below the 5 MHz THD tone
* Drawn as a snake that Magic extracts as one res_high_po_0p35. That model gives 239.6 kOhm at the
* 215 um the generic model was sized with, so the length is 188.19 um, the generic 209.9 kOhm at tt.
XRB vdac vc vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=188.19
* minimum switches, so that the charge they inject on opening stays under 0.5 mV on vc
XSBN vdac vc_bridge vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP vdac bridge_b vc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE BOOTSTRAP
* 0.4 pF each, five times the gate, switch and resistor load on vc, so vc follows the channel's mean
XCBO vc plate_out sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCBW vc plate_wn sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
* the plates sit at vcm while the bridge holds vc, so that they store the DC of the signal they return to
* Every plate switch is lvt, because regular devices barely conduct near mid-supply at ss, 1.71 V and -40 C.
* Regular signal switches made vc lag the channel at 20 MHz, about 8 degrees of large-signal lag at the slow,
* low-RC, cold corner. A regular park switch leaves its plate floating there, so the plate keeps the
* previous trial's charge and moves vc by about a fifth of each code step, enough to turn a decision.
XSON out park_b plate_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOP out boot_park plate_out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWN wn park_b plate_wn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP wn boot_park plate_wn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPON vcm boot_park plate_out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOP vcm park_b plate_out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPWN vcm boot_park plate_wn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWP vcm park_b plate_wn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOCAL INVERTERS
* minimum inverters, the switches they drive are small
XIBN bridge_b vc_bridge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP bridge_b vc_bridge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPN park_b boot_park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPP park_b boot_park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COMPARATOR
xcmp out vcm clk cmp_en cmp vdd vss comparator

.ends lowbiq_core
