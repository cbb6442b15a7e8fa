.subckt vdiba vp vn z wn vtail vb5 vdd vss

* OTA INPUT DOUBLET
* Two lvt pairs with 7:1 widths, crossed, each on its own tail. Their offsets of opposite sign flatten
* gm over the 141 mV that calibration puts across the inputs, where a single pair compresses by 20%
* at -40 C. The big devices are seven fingers of the small one so that the ratio holds over corners.
* pair A, the big device on vp
XM1 dia vp tail vss sky130_fd_pr__nfet_01v8_lvt w=27.3 l=0.5 nf=7 ad=4.52 as=4.52 pd=33.52 ps=33.52
XM2 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.5 nf=1 ad=1.13 as=1.13 pd=8.38 ps=8.38
* pair B, the big device on vn
XM1B dia vp tail_b vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.5 nf=1 ad=1.13 as=1.13 pd=8.38 ps=8.38
XM2B z vn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=27.3 l=0.5 nf=7 ad=4.52 as=4.52 pd=33.52 ps=33.52

* OTA MIRROR
* lvt at the buffer's current density so that z rests at the diode voltage with no systematic offset
* 36 um carries half of the 240 uA tail at M6's 3.3 uA/um
XM3 dia dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XM4 z dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* TAILS
* six times the bias diode each, 240 uA in all, for a gm near 1.7 mS summed over the doublet
XM7 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1
XM7B tail_b vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1

* INVERTING BUFFER
* M5 and M6 matched, each in its own n-well tied to its source, so the gain is -1 at large signal too
* 90 um carries 300 uA at the mirror's density, 15 times the replica in bias
XM6 wn z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.5
XM5 vss vb5 wn wn sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.5

* ESTIMATED WIRE LOADS
* estimated wire load, removed once the core is drawn
Cwz z vss 15f
Cwwn wn vss 20f
Cwtail tail vss 10f
Cwtailb tail_b vss 10f
Cwdia dia vss 10f
.ends vdiba
