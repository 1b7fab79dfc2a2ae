Kimro reset switch leakage at the integrator
.include ../netlist/core.sp
.include ../netlist/integrator.sp
.include ../netlist/comparator.sp
.include ../netlist/oneshot.sp
.include ../netlist/channel.sp
.include references.sp

.param ipd=10n

* Shunt every node with 1 TOhm as the channel bench does. It adds about
* 1 pA at VRST, well under the figure.
.options method=gear reltol=1e-4 rshunt=1e12

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode, 20 pF and 1 GOhm
IPD vdd in {ipd}
CPD vdd in 20p
RPD vdd in 1G

* threshold and reset level
Xrefs vth vrst bench_references

* hold the reset for 10 us, then release it
VRSTN rst_src 0 PWL(0 0 10u 0 10.01u {vdd})
RRSTN rst_src rst_n 1k
CRSTN rst_n 0 50f

* channel with the counter input as its load
Xdut in iref vth vrst rst_n int pulse vdd 0 kimro_channel
CPULSE pulse 0 20f

* A second integrator, switch open, with INT held by the bench. The VRST
* feed misses the current that the switch's n-well junction and the dummy's
* join device put into INT, so the terminal current is swept here.
VHOLD hold 0 0.8
VRSTHOLD vrst_hold 0 0.95
Xhold hold vrst_hold vdd vdd 0 kimro_integrator

* One run at 10 nA covers the whole ramp from VRST to VTH, and one at 0 nA
* holds INT near VRST. The VRST feed carries only what the open switch
* passes into the integrator, once the 100 nF at the pin has recovered.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(int) v(rst_n) v(pulse) v.xrefs.vrstsrc#branch v(hold) vhold#branch

echo "leak: INT of the held integrator swept from 0.65 to 0.95 V"
dc VHOLD 0.65 0.95 0.01
let held = vhold#branch
wrdata leak_dc.txt v(hold) held

echo "leak: transient at 10 nA to 660 us"
tran 20n 660u 0 200n
let feed = -v.xrefs.vrstsrc#branch
wrdata leak_10n.txt v(int) v(rst_n) v(pulse) feed

echo "leak: transient at 0 nA to 210 us"
alterparam ipd=0
reset
tran 20n 210u 0 200n
let feed = -v.xrefs.vrstsrc#branch
wrdata leak_0n.txt v(int) v(rst_n) v(pulse) feed
.endc
.end
