.subckt comparator in ref clk en q vdd vss

* CLOCK INVERTERS
xclock_n1 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout about 4 into the second stage
xclock_p1 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced rise and fall
xclock_n2 clk_fire clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge on the tail switch, each 10 ps is 0.06% of f0
xclock_p2 clk_fire clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ balanced rise and fall

* REFERENCE FILTER
* The reference gate sees the same 4.8 pF as out, so a kick is common mode while the latch decides. Out
* rings back at f0 and is near vcm again at the next decision edge, which no RC can follow, so the resistor
* trades the early difference (offset) against the late one (residue). At tt, 1.66 kOhm gives 0.03 mV and
* -1.7 mV, 0.49 kOhm 0.3 mV and -0.07 mV.
xref_res ref ref_filtered vss sky130_fd_pr__res_high_po_2p85 l=3 $ 0.49 kOhm in the kit's model at tt, least offset plus residue
xref_cap_a ref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33 $ the unit of C1, so the reference sees the 4.8 pF of out
xref_cap_b ref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xref_cap_c ref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xref_cap_d ref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33

* INPUT PAIR
xinput_in drain_in in tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 32 um2, 0.86 mV of the 1 mV offset sigma
xinput_ref drain_ref ref_filtered tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matches xinput_in

* TAIL
xtail_enable tail en tail_clock vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the clock switch, its gate is static so it costs no clock power
xtail_clock tail_clock clk_fire vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ tail at 40 mV while the pair integrates

* LATCH
xlatch_nin latch_in latch_ref drain_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 3 um2, its offset reaches the input divided by about 12
xlatch_nref latch_ref latch_in drain_ref vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches xlatch_nin
xlatch_pin latch_in latch_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regenerates late, so offset matters less
xlatch_pref latch_ref latch_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xlatch_pin

* RESET
xreset_lin latch_in clk_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 6 ns to reset
xreset_lref latch_ref clk_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 6 ns to reset
xreset_din drain_in clk_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its mismatch moves the start of integration
xreset_dref drain_ref clk_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xreset_din

* LATCH BUFFERS
xbuffer_nin set latch_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same load on both latch nodes whatever q holds
xbuffer_pin set latch_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbuffer_nref clear latch_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xbuffer_nin
xbuffer_pref clear latch_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xbuffer_pin

* SR LATCH
xset_n1 q_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_n2 q_bar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_p1 set_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, two in series
xset_p2 q_bar q set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, two in series
xclear_n1 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors xset_n1
xclear_n2 q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors xset_n2
xclear_p1 clear_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors xset_p1
xclear_p2 q q_bar clear_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors xset_p2

.ends comparator
