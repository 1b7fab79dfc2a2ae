Kimro model, transistor channel at 1 uA
.include model_cells.spice
.csparam vddc={vdd}

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode at 1 uA, 20 pF and 1 GOhm
IPD vdd in 1u
CPD vdd in 20p
RPD vdd in 1G

* threshold and reset level
Xrefs vth vrst bench_references

* reset released through a driver resistance, high from the start
VRSTN rst_src 0 {vdd}
RRSTN rst_src rst_n 1k
CRSTN rst_n 0 50f

* 2 MHz window clock, shortest window
VCLK clk_src 0 PULSE(0 {vdd} 100n 2n 2n 248n 500n)
RCLK clk_src clk 1k
CCLK clk 0 20f
VWIN win 0 0
RWIN0 win win0 1k
RWIN1 win win1 1k

* channel and counter
* Without the counter and its clock the run stopped with 'timestep too small'
* at the first trip at slow_cold and fast_hot.
Xdut in iref vth vrst rst_n int pulse vdd 0 kimro_channel
Xcounter clk rst_n pulse win0 win1 valid c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 kimro_counter_dig

.ic v(int)=0.95

* Give every node 1 TOhm to ground, as the channel bench does, to help the
* run through the trips. An abstol of 0.1 pA carries it through the first
* reset at slow_cold, where the default stopped with 'timestep too small'.
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-13
.control
set num_threads=1
set numdgt=10
save v(in) v(pulse)
tran 2n 90u 0 50n

* Time the third to ninth PULSE rising edges
let half = 0.5*vddc
let edge_early = -1
let edge_late = -1
meas tran edge_early when v(pulse)=$&half rise=3
meas tran edge_late when v(pulse)=$&half rise=9
if (edge_early > 0) & (edge_late > edge_early)
  meas tran in_mean avg v(in) from=$&edge_early to=$&edge_late
  let frequency = 6/(edge_late - edge_early)
  echo "channel_point $&frequency $&in_mean"
else
  echo "model_channel: fewer than nine resets"
end
.endc
.end
