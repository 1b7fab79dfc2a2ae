Kimro core copy accuracy, DC
.include ../netlist/core.sp

* defaults for hand runs, signoff sets its own
.param vout=0.8 ipd=10n

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u

* photodiode and sense source
IPD vdd pd {ipd}
CPD vdd pd 20p
RPD vdd pd 1G
VSENSE pd in 0

* reset released through a driver resistance
VRST rst_src 0 {vdd}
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
set ratio_valid = 1
set move_valid = 1

* Judge a point by its operating point alone, so every mismatch sample
* prints its error however large it is. A point off its range voids only
* the figures taken from it.
foreach ipd 1n 10n 100n 300n 1u 2u
  echo "copy: operating point at $ipd"
  alter ipd dc=$ipd
  op
  let iin = i(vsense)
  let iout = -i(vout)
  let err = 100*(iout-iin)/iin
  if v(in) < 0.3 or v(in) > 0.7
    echo "copy: V(IN) = $&v(in) V at $ipd is off its range, no figures from it"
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
  else
    echo "err_$ipd = $&err"
  end

  * keep the points that the range figures need
  if $ipd eq 10n
    set vin_10n = "$&v(in)"
  end
  if $ipd eq 100n
    set iin_100n = "$&iin"
    set iout_100n = "$&iout"
  end
  if $ipd eq 1u
    set iin_1u = "$&iin"
    set iout_1u = "$&iout"
    let in_y2_uv = 1e6*(v(in)-v(xcore.y2))
    print in_y2_uv
  end
  if $ipd eq 2u
    set vin_2u = "$&v(in)"
    let vg_m3 = v(xcore.k)
    let m3_headroom_mv = 1e3*(v(vdd)-v(xcore.k))
    print vg_m3 m3_headroom_mv
  end
end

* Take the range figures from variables, because each operating point
* starts a new plot.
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
