* Kimro reset bench
.include ../netlist/integrator.sp
.include ../netlist/comparator.sp
.include ../netlist/oneshot.sp
.include references.sp

.param iint=1u rstlow=0 icint=0.95
.csparam vddc={vdd}

* supply
VDD vdd 0 {vdd}

* threshold and reset level
Xrefs vth vrst bench_references

* reset release
VRSTN rst_src 0 PULSE({rstlow} {vdd} 2u 10n 10n 1 2)
RRSTN rst_src rst_n 1k

* comparator bias
IBIAS 0 nbias 1u
XBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u

* photocurrent copy
IINT int 0 {iint}

* blocks under test
XINT int vrst reset_n vdd 0 kimro_integrator
XCMP int vth trip nbias vdd 0 kimro_comparator
XOS trip rst_n reset_n pulse vdd 0 kimro_oneshot
CPULSE pulse 0 20f

.ic v(int)={icint}

* Keep the default integration method. With method=gear the transient
* stopped with 'timestep too small' at vth on a trip. Tighten chgtol from
* its 10 fC default to 0.1 fC, because the restart level is a charge of a
* few fC on C_int. At the default the openings at 100 nA scattered by 0.1 mV
* with the time step.
.options reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set failures = 0
set worst = 0
save int vrst reset_n pulse trip vdd#branch

* One transient at 1 uA and one at 100 nA, each run to a few pulses
foreach current 1u 100n
  * The progress line is echoed in each branch: ngspice lowercases a
  * variable's text, which would print '1 ua'.
  if $current eq 1u
    echo "reset: transient at 1 uA"
    set tstep = 2n
    set tstop = 29u
    set openings = 5
  else
    echo "reset: transient at 100 nA"
    set tstep = 20n
    set tstop = 212u
    set openings = 4
  end
  alterparam iint=$current
  reset
  tran $tstep $tstop
  let half = 0.5*vddc
  let swing = 0.95 - 0.65
  let tlast = $tstop - 1u
  if v(reset_n)[0] > half
    echo "reset: the operating point with IINT = $current does not hold INT at VRST"
    let fail = $failures + 1
    set failures = "$&fail"
  end

  if $current eq 1u
    * Measure the 1 uA pulse, periods and ramp. The ideal ramp is taken from
    * the measured slope, so capacitance added to INT shows in cint_pf and
    * not as dead time.
    let pw = -1
    let rise2 = -1
    let rise4 = -1
    let open3 = -1
    meas tran pw trig v(pulse) val=$&half rise=2 targ v(pulse) val=$&half fall=2
    meas tran rise2 when v(pulse)=$&half rise=2
    meas tran rise4 when v(pulse)=$&half rise=4
    meas tran open3 when v(reset_n)=$&half rise=3
    let tslope1 = open3 + 0.5u
    let tslope2 = open3 + 4.5u
    meas tran vslope1 find v(int) at=$&tslope1
    meas tran vslope2 find v(int) at=$&tslope2
    if (rise4 > rise2) & (rise2 > 0) & (pw > 0) & (open3 > 0) & (tslope2 < 29u)
      let period_1u = (rise4 - rise2)/2
      let slope_1u = (vslope1 - vslope2)/(tslope2 - tslope1)
      let pulse_ns = pw*1e9
      let f_1u_khz = 1e-3/period_1u
      let dead_ns = (period_1u - swing/slope_1u)*1e9
      let cint_pf = 1e12*1u/slope_1u
      print pulse_ns f_1u_khz dead_ns cint_pf
    else
      echo "reset: fewer than four pulses at 1 uA"
      let fail = $failures + 1
      set failures = "$&fail"
    end
  else
    * measure the 100 nA periods, ramp and supply
    let rise1 = -1
    let rise3 = -1
    let open2 = -1
    meas tran rise1 when v(pulse)=$&half rise=1
    meas tran rise3 when v(pulse)=$&half rise=3
    meas tran open2 when v(reset_n)=$&half rise=2
    let tslope1 = open2 + 5u
    let tslope2 = open2 + 45u
    meas tran vslope1 find v(int) at=$&tslope1
    meas tran vslope2 find v(int) at=$&tslope2
    meas tran isupply avg i(VDD) from=$&tslope1 to=$&tslope2
    if (rise3 > rise1) & (rise1 > 0) & (open2 > 0) & (tslope2 < 212u)
      let period_100n = (rise3 - rise1)/2
      let slope_100n = (vslope1 - vslope2)/(tslope2 - tslope1)
      let f_100n_khz = 1e-3/period_100n
      let dead_100n_ns = (period_100n - swing/slope_100n)*1e9
      let iq_ua = -1e6*isupply
      print f_100n_khz dead_100n_ns iq_ua
    else
      echo "reset: fewer than three pulses at 100 nA"
      let fail = $failures + 1
      set failures = "$&fail"
    end
  end

  * Extrapolate the ramp back to each opening, so the ramp itself does not
  * count as restart error. The worst is carried from run to run in a
  * variable, because each transient starts a new plot.
  let worst = $worst
  let k = 1
  while k <= $openings
    let topen = -1
    meas tran topen when v(reset_n)=$&half rise=$&k
    if (topen > 0) & (topen < tlast)
      let tnear = topen + 5n
      let tfar = topen + 25n
      meas tran vnear find v(int) at=$&tnear
      meas tran vfar find v(int) at=$&tfar
      meas tran vpin find v(vrst) at=$&topen
      let restart = 1e3*(vpin - vnear + (vfar - vnear)/4)
      if abs(restart) > abs(worst)
        let worst = restart
      end
    end
    let k = k + 1
  end
  set worst = "$&worst"
end
let restart_mv = $worst
print restart_mv

* Start with INT at 0.3 V and RST_N already high, where an edge-set
* one-shot would never fire.
echo "reset: transient from INT at 0.3 V"
alterparam iint=1u
alterparam rstlow=$&vddc
alterparam icint=0.3
reset
tran 1n 5u
let half = 0.5*vddc
if (v(int)[0] > 0.35) | (v(trip)[0] < half)
  echo "reset: the lock-up run did not start below VTH"
  let fail = $failures + 1
  set failures = "$&fail"
end

* count resets and the level reached
let lockup_resets = 0
let k = 1
while k < 20
  let tfall = -1
  meas tran tfall when v(pulse)=$&half fall=$&k
  if tfall > 0
    let lockup_resets = k
    let k = k + 1
  else
    let k = 20
  end
end
meas tran intpeak max v(int)
meas tran pinend find v(vrst) at=4.9u
let lockup_restart_mv = 1e3*(pinend - intpeak)
print lockup_resets lockup_restart_mv

if $failures > 0
  echo "reset: $failures checks failed, the figures above are incomplete"
end
.endc

.end
