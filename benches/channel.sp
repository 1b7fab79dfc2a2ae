Kimro channel, conversion and count
.include ../netlist/core.sp
.include ../netlist/integrator.sp
.include ../netlist/comparator.sp
.include ../netlist/oneshot.sp
.include ../netlist/channel.sp
.include references.sp
.include counter_dig.sp
.model counter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/kimro_counter.vvp"]

* Give every node 1 TOhm to ground, under 1 pA at any node, to help the
* run through the trips.
.options method=gear reltol=1e-4 rshunt=1e12

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode, 20 pF and 1 GOhm, stepped from 100 nA to 1 uA at 220 us
* After a step the copy settles slowly, because the quasi-floating tails
* recover through their large resistors, so 100 nA is measured before the
* step and 1 uA from 20 us after it.
IPD vdd in PWL(0 100n 220u 100n 220.01u 1u)
CPD vdd in 20p
RPD vdd in 1G

* threshold and reset level
Xrefs vth vrst bench_references

* reset pulses at 4 and 224 us, the second starting the counter window at 1 uA,
* then the 2 MHz window clock
VRSTN rst_src 0 PWL(0 {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd} 224u {vdd} 224.01u 0 226u 0 226.01u {vdd})
RRSTN rst_src rst_n 1k
CRSTN rst_n 0 50f
VCLK clk_src 0 PULSE(0 {vdd} 100n 2n 2n 248n 500n)
RCLK clk_src clk 1k
CCLK clk 0 20f
VWIN win 0 0
RWIN0 win win0 1k
RWIN1 win win1 1k

* channel and counter
Xdut in iref vth vrst rst_n int pulse vdd 0 kimro_channel
Xcounter clk rst_n pulse win0 win1 valid c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 kimro_counter_dig

* start below the threshold with RST_N high, which must reset by itself
.ic v(int)=0.3

* One transient holds every case because the co-simulated counter cannot be
* restarted within one ngspice session.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(int) v(pulse) v(rst_n) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19)
echo "channel: transient to 360 us"
tran 2n 360u 0 50n
wrdata chan.txt v(int) v(pulse) v(rst_n) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19)
.endc
.end
