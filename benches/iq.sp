Kimro quiescent supply current at 10 nA
.include ../netlist/core.sp
.include ../netlist/integrator.sp
.include ../netlist/comparator.sp
.include ../netlist/oneshot.sp
.include ../netlist/channel.sp
.include references.sp

* Give every node 1 TOhm to ground, under 1 pA at any node, to help the
* run through the trips.
.options method=gear reltol=1e-4 rshunt=1e12

* channel supply, with the reference current drawn from it
VDD vdd 0 {vdd}
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode on its own supply, so its signal current stays out of the figure
VPD vpd 0 {vdd}
IPD vpd in 10n
CPD vpd in 20p
RPD vpd in 1G

* threshold and reset level
Xrefs vth vrst bench_references

* reset release at 2 us
VRSTN rst_src 0 PWL(0 0 2u 0 2.01u {vdd})
RRSTN rst_src rst_n 1k
CRSTN rst_n 0 50f

Xdut in iref vth vrst rst_n int pulse vdd 0 kimro_channel
CPULSE pulse 0 20f

.control
set num_threads=1
save v(in) v(int) i(vdd)

* check the operating point before the transient
op
let vin_op = v(in)
echo "iq: operating point V(IN) = $&vin_op"
set op_valid = 1
if vin_op lt 0.3 or vin_op gt 0.6
  echo "iq: V(IN) off its range at the operating point, no figure"
  set op_valid = 0
end

* average the supply current after release, between resets
tran 5n 40u 0 100n
meas tran ivdd avg i(vdd) from=20u to=40u
if $op_valid = 1
  let iq = -ivdd * 1e6
  echo "iq_ua = $&iq"
end
.endc
.end
