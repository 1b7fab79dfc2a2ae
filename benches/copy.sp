Kimro core copy accuracy, DC
.include ../netlist/core.sp

* defaults for hand runs, signoff sets its own
.param vout=0.8 ipd=10n

* supply, with a ramp that only a start-up switches in
VDD vdd_dc 0 {vdd}
VRAMP vdd vdd_dc PULSE(0 0 1 10u 10u 1 2)

* reference through its pin capacitance
IREF vdd iref 1u
CIREF iref 0 1p

* photodiode and sense source
IPD vdd pd {ipd}
CPD vdd pd 20p
RPD vdd pd 1G
VSENSE pd in 0

* reset released through a driver resistance, held low only in a start-up
VRST rst_dc 0 {vdd}
VHOLD rst_src rst_dc PULSE(0 0 1 10n 10n 1 2)
RRST rst_src rst_n 1k

* output held at vout
VOUT out 0 {vout}

* Place the core ahead of every other device, so that a seed draws the
* core as the channel bench draws it.
Xcore in out iref rst_n nbias vdd 0 kimro_core

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

.options reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set numdgt=8
option noinit
set ratio_valid = 1
set move_valid = 1

* Take every figure from the operating point that opens a 200 us transient,
* and only when the transient holds it: from 100 us on, IN within 0.1 mV
* and the copy within 0.05 % or 5 pA, whichever is larger, of the point.
* Where the transient leaves the point (a chain of operating points once
* landed on a state that no start-up reaches, and the DC iteration can
* fail), take the figures from the end of a start-up at the same current
* instead, when its last 200 us hold to the same tolerances.
foreach ipd 1n 10n 100n 300n 1u 2u
  echo "copy: operating point at $ipd, held for 200 us"
  alter ipd dc=$ipd
  set held = 0
  tran 1u 200u 0 20u
  let late = time ge 100u
  let iin = i(vsense)
  let diff = -i(vout) - iin
  let move_uv = 1e6*vecmax(late*abs(v(in) - v(in)[0]))
  let drift_pa = 1e12*vecmax(late*abs(diff - diff[0]))
  let drift = 100*drift_pa*1e-12/iin[0]
  echo "copy: $ipd held within $&move_uv uV and $&drift % ($&drift_pa pA)"
  let at = 0
  if move_uv <= 100 and (drift <= 0.05 or drift_pa <= 5)
    set held = 1
  end

  * start up from zero supply, release RST_N at 60 us, settle for 1 ms
  if $held = 0
    echo "copy: point at $ipd not held, starting the core up at $ipd"
    let vdd_now = v(vdd)[0]
    set supply = "$&vdd_now"
    alter @vramp[pulse] = [ -$supply 0 0 10u 10u 1 2 ]
    alter @vhold[pulse] = [ -$supply 0 60u 10n 10n 1 2 ]
    * Gear here, because the trapezoidal rule rings on the photodiode's
    * current at the start-up's longer steps.
    option method=gear
    tran 0.5u 1.2m 0 2u
    option method=trap
    alter @vramp[pulse] = [ 0 0 1 10u 10u 1 2 ]
    alter @vhold[pulse] = [ 0 0 1 10n 10n 1 2 ]
    let at = length(time) - 1
    let late = time ge 1m
    let iin = i(vsense)
    let diff = -i(vout) - iin
    let move_uv = 1e6*vecmax(late*abs(v(in) - v(in)[at]))
    let drift_pa = 1e12*vecmax(late*abs(diff - diff[at]))
    let drift = 100*drift_pa*1e-12/iin[at]
    echo "copy: start-up at $ipd held within $&move_uv uV and $&drift % ($&drift_pa pA) over its last 200 us"
    if move_uv <= 100 and (drift <= 0.05 or drift_pa <= 5)
      set held = 1
    end
  end

  * figures from the held state only
  let iin = i(vsense)[at]
  let iout = -i(vout)[at]
  let vin = v(in)[at]
  let err = 100*(iout - iin)/iin
  set usable = $held
  if $held = 0
    echo "copy: no state reached at $ipd, no figures from it"
  else
    if vin < 0.3 or vin > 0.7
      echo "copy: V(IN) of $&vin V at $ipd is off its range, no figures from it"
      set usable = 0
    else
      echo "err_$ipd = $&err"
    end
  end
  if $usable = 0
    if $ipd eq 100n
      set ratio_valid = 0
    end
    if $ipd eq 1u
      set ratio_valid = 0
    end
    if $ipd eq 10n
      set move_valid = 0
    end
    if $ipd eq 2u
      set move_valid = 0
    end
  end

  * keep the points that the range figures need
  if $ipd eq 10n
    set vin_10n = "$&vin"
  end
  if $ipd eq 100n
    set iin_100n = "$&iin"
    set iout_100n = "$&iout"
  end
  if $ipd eq 1u
    set iin_1u = "$&iin"
    set iout_1u = "$&iout"
    if $held = 1
      let in_y2_uv = 1e6*(v(in)[at] - v(xcore.y2)[at])
      print in_y2_uv
    end
  end
  if $ipd eq 2u
    set vin_2u = "$&vin"
    if $held = 1
      let vg_m3 = v(xcore.k)[at]
      let m3_headroom_mv = 1e3*(v(vdd)[at] - v(xcore.k)[at])
      print vg_m3 m3_headroom_mv
    end
  end
end

* Take the range figures from variables, because each transient starts a
* new plot.
if $move_valid = 1
  let pd_move_mv = 1e3*($vin_2u - $vin_10n)
  print pd_move_mv
end
if $ratio_valid = 1
  let ratio_1u = 100*$iout_1u/$iin_1u
  let ratio_dev = 100*(($iout_1u/$iin_1u)/($iout_100n/$iin_100n) - 1)
  let gain = ($iout_1u - $iout_100n)/($iin_1u - $iin_100n)
  let gain_error = 100*(gain - 1)
  let offset_na = 1e9*($iout_100n - gain*$iin_100n)
  print ratio_1u ratio_dev gain_error offset_na
end
.endc
.end
