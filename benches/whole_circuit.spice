* TIMING
* reset is released 3.3 ns after a rising clock edge, away from the edge, with the sine's zero on the edges
.param period=12.5n
.param release=43.3n

* SUPPLIES AND REFERENCES
* the analog pins and the controller's output cells have separate supplies, so that each is measured
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 50
ccm vcm 0 10p
bibias vdd ibias i=20u*(temper+273.15)/300.15

* LOW-PASS TIE WITH THE CALIBRATION SINE
vin1 in1 0 0 ac 0
rin1 in1 vin1 50
vin2 in2 vcmi 0 ac 0 sin(0 0.1 20meg 0)
rin2 in2 vin2 50
vin3 in3 0 0 ac 0
rin3 in3 vin3 50

* CLOCK
* 80 MHz with 100 ps edges, centred on the sine's quarter points, buffered as the chip's clock leaf
vclksrc clksrc 0 pulse(0 {vdd} {-50p} 100p 100p {period/2-100p} {period})
xclkbuf clksrc 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* CONTROL PINS
vrst rst_n 0 pwl(0 0 {release} 0 {release+100p} {vdd})
vcalen cal_en 0 {vdd}
* trim and the hold below carry a PWL so that the THD transient can give them edges
vtrim5 trim5 0 pwl(0 0 1 0)
vtrim4 trim4 0 pwl(0 0 1 0)
vtrim3 trim3 0 pwl(0 0 1 0)
vtrim2 trim2 0 pwl(0 0 1 0)
vtrim1 trim1 0 pwl(0 0 1 0)
vtrim0 trim0 0 pwl(0 0 1 0)

* CONTROLLER
* bit order is most significant first in both vectors; the other order swaps clock and reset silently
aadc [clk rst_n cal_en cmp_in trim5 trim4 trim3 trim2 trim1 trim0] [dclk drst dcalen dcmp dt5 dt4 dt3 dt2 dt1 dt0] adc_in
adut [dclk drst dcalen dcmp dt5 dt4 dt3 dt2 dt1 dt0] [dc5 dc4 dc3 dc2 dc1 dc0 dcmpen dbridge dpark ddone derr] controller
adac [dc5 dc4 dc3 dc2 dc1 dc0 dcmpen dbridge dpark ddone derr] [code5 code4 code3 code2 code1 code0 lcmpen lbridge lpark cal_done cal_err] dac_out
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model controller d_cosim simulation="$ROOT/build/cosim/lowbiq_cal_cosim.so"

* CODE HOLD
* d_cosim is not evaluated in an operating point, where its outputs read low. The operating points
* after calibration hold the found code at the output cells' inputs, and the THD transient releases
* the hold 5 ns in, after which the code comes from trim through the controller.
vhold hold 0 dc 0 pwl(0 0 1 0)
vheld5 held5 0 0
vheld4 held4 0 0
vheld3 held3 0 0
vheld2 held2 0 0
vheld1 held1 0 0
vheld0 held0 0 0
bh5 lc5 0 v = v(hold) > 0.5 ? v(held5) : v(code5)
bh4 lc4 0 v = v(hold) > 0.5 ? v(held4) : v(code4)
bh3 lc3 0 v = v(hold) > 0.5 ? v(held3) : v(code3)
bh2 lc2 0 v = v(hold) > 0.5 ? v(held2) : v(code2)
bh1 lc1 0 v = v(hold) > 0.5 ? v(held1) : v(code1)
bh0 lc0 0 v = v(hold) > 0.5 ? v(held0) : v(code0)

* CONTROLLER OUTPUT CELLS
xb5 lc5 0 0 vddd vddd c5 sky130_fd_sc_hd__buf_2
xb4 lc4 0 0 vddd vddd c4 sky130_fd_sc_hd__buf_2
xb3 lc3 0 0 vddd vddd c3 sky130_fd_sc_hd__buf_2
xb2 lc2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_2
xb1 lc1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_2
xb0 lc0 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_2
xbcmpen lcmpen 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
xbbridge lbridge 0 0 vddd vddd vc_bridge sky130_fd_sc_hd__buf_2
xbpark lpark 0 0 vddd vddd boot_park sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vddd vddd cmp_in sky130_fd_sc_hd__buf_1

* FILTER
xdut vin1 vin2 vin3 out vcm ibias clk cmp_en vc_bridge boot_park cmp c5 c4 c3 c2 c1 c0 vdd 0 lowbiq
* the ADC input that the filter drives, 0.2 pF or less
.param cload=0.2p
cload out 0 {cload}
