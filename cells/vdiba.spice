.subckt vdiba vp vn z wn vtail vb5 vdd vss

* OTA INPUT PAIR
* lvt pair keeps the tail drain near 0.15 V at ss_cold; W sets gm near 800 uS at 75 uA a side
XM1 dia vp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM2 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* OTA MIRROR
* lvt at the buffer's current density so that z rests at the diode voltage with no systematic offset
XM3 dia dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.5 nf=3 ad=3.26 as=4.35 pd=24.45 ps=32.6
XM4 z dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.5 nf=3 ad=3.26 as=4.35 pd=24.45 ps=32.6

* TAIL
* 7.5 times the bias diode for about 150 uA, which brings Q near 1 at the 20 MHz setting
XM7 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=15 ad=24.36 as=27.84 pd=184.9 ps=211.9

* INVERTING BUFFER
* M5 and M6 matched, each in its own n-well tied to its source, so the gain is -1 at large signal too
* 108 um carries 360 uA at the mirror's density, 18 times the replica in bias
XM6 wn z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 nf=12 ad=14.1 as=16.97 pd=118.2 ps=140.5
XM5 vss vb5 wn wn sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 nf=12 ad=14.1 as=16.97 pd=118.2 ps=140.5

* ESTIMATED WIRE LOADS
* estimated wire load, removed once the core is drawn
Cwz z vss 15f
Cwwn wn vss 20f
Cwtail tail vss 10f
Cwdia dia vss 10f
.ends vdiba
