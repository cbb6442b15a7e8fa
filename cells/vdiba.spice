.subckt vdiba vp vn z wn vtail vb5 vdd vss

* OTA INPUT DOUBLET
* Two lvt pairs with 7:1 widths, crossed, each on its own tail. Their offsets of opposite sign flatten
* gm over the 141 mV that calibration puts across the inputs, where a single pair compresses by 20%
* at -40 C. The big devices are seven fingers of the small one so that the ratio holds over corners.
* L = 1 um with W doubled keeps the gm and quarters the pair's share of the mismatch offset
* pair A, the big device on vp
XM1 dia vp tail vss sky130_fd_pr__nfet_01v8_lvt w=54.6 l=1 nf=14 ad=7.92 as=9.05 pd=58.66 ps=67.04
XM2 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=7.8 l=1 nf=2 ad=1.13 as=2.26 pd=8.38 ps=16.76
* pair B, the big device on vn
XM1B dia vp tail_b vss sky130_fd_pr__nfet_01v8_lvt w=7.8 l=1 nf=2 ad=1.13 as=2.26 pd=8.38 ps=16.76
XM2B z vn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=54.6 l=1 nf=14 ad=7.92 as=9.05 pd=58.66 ps=67.04

* OTA MIRROR
* lvt like the buffer; L = 1 um lowers the mirror's gm and so its share of the offset
* 120 um gives the |Vgs| of M6 at half the tail, so z rests within 17 mV of the diode over corners
XM3 dia dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM4 z dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* TAILS
* six times the bias diode each, 240 uA in all, for about 730 uS across the doublet at tt
XM7 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1
XM7B tail_b vtail vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1

* INVERTING BUFFER
* M5 and M6 matched, each in its own n-well tied to its source, so the gain is -1 at large signal too
* 90 um carries 300 uA, 15 times the replica in bias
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
