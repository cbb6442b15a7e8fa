.subckt bias ibias vcm vb5 vdd vss

* IBIAS DIODE
* 20 uA PTAT into the pin; wide for weak inversion, so its copies saturate near 0.1 V
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=6.96 pd=34.32 ps=51.48

* BUFFER GATE REPLICA
* one fifteenth of M5 on vcm, so M5 carries 15 times the replica current when wn sits at vcm
XMR5 vb5 vb5 vcm vcm sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink copies the ibias diode 1:1; weak inversion keeps it in saturation down to about 0.1 V at ss_cold
XMB5 vb5 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=6.96 pd=34.32 ps=51.48

* DECOUPLING
* 1 pF holds M5's gate against its 0.25 pF gate-source capacitance on wn. With 0.2 pF the gate
* followed wn by 8% in quadrature, a phase lead in the buffer that cost 10% of Q.
XCB5 vb5 vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCBT ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
