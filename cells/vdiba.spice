.subckt vdiba vp vn z wn vtail vb5 vdd vss

* OTA INPUT PAIR
* Class AB: each input device has its source driven from the other input by a flipped voltage follower,
* so I1 - I2 is set by the full input difference and no tail limits it. The cells are sized to expand
* slightly at the calibration swing, because the inverting buffer compresses there (see the compression note).
XM1 dia vp source_p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ about 1.9 uA/um, where the cell's expansion offsets the buffer's compression over corners
XM2 z vn source_n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ matches XM1

* FLIPPED VOLTAGE FOLLOWERS
* XMF1 copies vn onto the source of XM1 and XMF2 copies vp onto the source of XM2. Equal fingers and
* equal current give the pair its rest current, whatever the corner.
XMF1 loop_p vn source_p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ same fingers as XM1, so XM1 rests at the follower current
XMF2 loop_n vp source_n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ matches XMF1
XMS1 source_p loop_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sinks XM1's current; short and narrow so its gate adds little to the follower loop
XMS2 source_n loop_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMS1
* about 50 fF each; without them the follower response peaks by 11 to 16 dB near 1.5 GHz
XCC1 loop_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCC2 loop_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FOLLOWER CURRENT
XMBN pbias vtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copies the ibias diode, 20 uA PTAT
XMBR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four unit fingers, long for matching of the follower currents
XMB1 loop_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, 25 uA at tt
XMB2 loop_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ matches XMB1

* OTA MIRROR
* The mirror carries the pair's full class AB range, a few uA to several times its rest current.
XM3 dia dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ M6's current density at 26 uA, so z rests near the diode; L = 0.5 um keeps its pole well above 20 MHz
XM4 z dia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ matches XM3

* INVERTING BUFFER
* M5 and M6 matched, each in its own n-well tied to its source, so the gain is -1 at large signal too
XM6 wn z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.5 $ 300 uA, 15 times the replica in bias
XM5 vss vb5 wn wn sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.5 $ matches XM6

.ends vdiba
