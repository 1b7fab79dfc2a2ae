Kimro core under pulsed light
.include ../netlist/core.sp

* defaults for hand runs, signoff sets its own
.param vout=0.8 low=10n high=2u

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u

* photodiode and sense source
* One LED pulse of 60 us with 100 ns edges, from 20 us.
IPD vdd pd PWL(0 {low} 20u {low} 20.1u {high} 80.1u {high} 80.2u {low})
CPD vdd pd 20p
RPD vdd pd 1G
VSENSE pd in 0

* reset released through a driver resistance
VRST rst_src 0 {vdd}
RRST rst_src rst_n 1k

* output held at vout
VOUT out 0 {vout}

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

Xcore in out iref rst_n nbias vdd 0 kimro_core

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) i(vsense) i(vout) v(xcore.xamp_in.n) v(xcore.xamp_in.x)

* Run 10 nA to 2 uA (wide) and 100 nA to 1 uA (narrow). Each level's
* final copy comes from an operating point at that level. Names carry the
* pair, because ngspice rewrites a number such as 2u held in a variable.
foreach pair wide narrow
  strcmp differs $pair "wide"
  if $differs eq 0
    set low = 10n
    set high = 2u
  else
    set low = 100n
    set high = 1u
  end
  alterparam low=$low
  alterparam high=$high
  reset
  alter ipd dc=$high
  op
  let copy = -i(vout)
  set final_high = "$&copy"
  alter ipd dc=$low
  op
  let copy = -i(vout)
  set final_low = "$&copy"

  echo "pulse: transient, $low to $high and back"
  tran 20n 221u 0 50n
  let iin = i(vsense)
  let iout = -i(vout)
  let nx = v(xcore.xamp_in.n) - v(xcore.xamp_in.x)

  * keep the waveforms for the plots
  wrdata pulse_{$pair}.txt v(in) iin iout

  * copied charge against the charge into the pin
  meas tran qin integ iin from=20u to=220.2u
  meas tran qout integ iout from=20u to=220.2u
  let charge = 100*(qout - qin)/qin

  * distance from the final copy 30 us after each edge
  meas tran copy_rise find iout at=50.1u
  meas tran copy_fall find iout at=110.2u
  let step = $final_high - $final_low
  let settle_rise = 100*abs(copy_rise - $final_high)/step
  let settle_fall = 100*abs(copy_fall - $final_low)/step
  let settle = max(settle_rise, settle_fall)

  * peak-to-peak of the copy over the last 10 us of each level
  * Take it about the chord of the window as well. At 10 nA the copy still
  * drifts by about 0.6 % in 10 us, 140 us after the edge, and a limit cycle
  * shows only in what is left about that drift.
  meas tran drift_high pp iout from=70.1u to=80.1u
  meas tran drift_low pp iout from=210.2u to=220.2u
  meas tran start_high find iout at=70.1u
  meas tran end_high find iout at=80.1u
  meas tran start_low find iout at=210.2u
  meas tran end_low find iout at=220.2u
  let chord_high = iout - start_high - (end_high - start_high)*(time - 70.1u)/10u
  let chord_low = iout - start_low - (end_low - start_low)*(time - 210.2u)/10u
  meas tran ring_high pp chord_high from=70.1u to=80.1u
  meas tran ring_low pp chord_low from=210.2u to=220.2u
  let ring = 100*max(ring_high/$final_high, ring_low/$final_low)
  let drift = 100*max(drift_high/$final_high, drift_low/$final_low)

  * photodiode dip and the excursion across C_c
  let vin_rest = v(in)[0]
  let nx_rest = nx[0]
  let in_dip = 1e3*(vin_rest - vecmin(v(in)))
  let nx_max = 1e3*vecmax(abs(nx - nx_rest))
  echo "pulse: $low to $high, charge $&charge %, settle $&settle_rise and $&settle_fall % of the step"
  set charge_$pair = "$&charge"
  set settle_$pair = "$&settle"
  set ring_$pair = "$&ring"
  set drift_$pair = "$&drift"
  set dip_$pair = "$&in_dip"
  set nx_$pair = "$&nx_max"
end

let charge_2u_pct = $charge_wide
let charge_1u_pct = $charge_narrow
let settle_2u_pct = $settle_wide
let settle_1u_pct = $settle_narrow
let ring_2u_pct = $ring_wide
let ring_1u_pct = $ring_narrow
let drift_2u_pct = $drift_wide
let drift_1u_pct = $drift_narrow
let in_dip_mv = max($dip_wide, $dip_narrow)
let nx_max_mv = max($nx_wide, $nx_narrow)
print charge_2u_pct charge_1u_pct settle_2u_pct settle_1u_pct ring_2u_pct ring_1u_pct drift_2u_pct drift_1u_pct in_dip_mv nx_max_mv
.endc
.end
