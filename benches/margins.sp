Kimro core saturation margins, schematic
.include ../netlist/core.sp

* defaults for hand runs, signoff sets its own
.param vout=0.8

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u

* photodiode
IPD vdd in 10n
CPD vdd in 20p
RPD vdd in 1G

* reset released through a driver resistance
VRST rst_src 0 {vdd}
RRST rst_src rst_n 1k

* output held at vout
VOUT out 0 {vout}

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

* Wire the four blocks here as kimro_core wires them. Device probes need
* the schematic's instance names, which the drawn core's extraction does
* not keep, so this bench judges the schematic whatever the core's view.
Xbias iref nbias nr vb vref vc vna vpf vpc vp1 in y2 vdd 0 kimro_bias
Xmirror in y2 out g k vb 0 kimro_mirror
Xamp_in in vref vc vpf vpc g rst_n vna nr zu zn vdd 0 kimro_amp_in
Xamp_out y2 vref vpf vpc k rst_n vna zu zn vdd 0 kimro_amp_out
Xref vb nr vp1 vref vdd 0 kimro_vref

.options reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set a1_low = 1e3
set a2_low = 1e3
set mirror_low = 1e3
set cascode_low = 1e3
set source_low = 1e3

* Take VDS less the model's VDSAT at both ends of the range, both as
* magnitudes for either polarity. The slew boost, switches, R_z, the clamp
* and the source-side segments of series stacks are off or in triode by
* design, so a stack is judged by its drain-side segment.
foreach ipd 10n 2.5u
  echo "margins: operating point at $ipd"
  alter ipd dc=$ipd
  op
  if v(in) < 0.3 or v(in) > 0.7
    echo "margins: V(IN) = $&v(in) V at $ipd is off its range"
  end

  * amplifier A1
  foreach device xa1 xa2 xa9 xa10 xa8 xa5 xf xk
    let margin = 1e3*(@n.xamp_in.{$device}.nsg13_lv_nmos[vds] - @n.xamp_in.{$device}.nsg13_lv_nmos[vdss])
    if margin < $a1_low
      set a1_low = "$&margin"
      set a1_where = "$device at $ipd"
    end
  end
  foreach device xa3 xa4 xa6 xa7
    let margin = 1e3*(@n.xamp_in.{$device}.nsg13_lv_pmos[vds] - @n.xamp_in.{$device}.nsg13_lv_pmos[vdss])
    if margin < $a1_low
      set a1_low = "$&margin"
      set a1_where = "$device at $ipd"
    end
  end

  * amplifier A2
  foreach device xb1 xb2 xb9 xb10 xb8 xb5
    let margin = 1e3*(@n.xamp_out.{$device}.nsg13_lv_nmos[vds] - @n.xamp_out.{$device}.nsg13_lv_nmos[vdss])
    if margin < $a2_low
      set a2_low = "$&margin"
      set a2_where = "$device at $ipd"
    end
  end
  foreach device xb3 xb4 xb6 xb7
    let margin = 1e3*(@n.xamp_out.{$device}.nsg13_lv_pmos[vds] - @n.xamp_out.{$device}.nsg13_lv_pmos[vdss])
    if margin < $a2_low
      set a2_low = "$&margin"
      set a2_where = "$device at $ipd"
    end
  end

  * drain-side segment of one M1 and one M2 unit
  foreach device xm1u1 xm2u1
    let margin = 1e3*(@n.xmirror.{$device}.xs1.nsg13_lv_nmos[vds] - @n.xmirror.{$device}.xs1.nsg13_lv_nmos[vdss])
    if margin < $mirror_low
      set mirror_low = "$&margin"
    end
  end

  * Ib1 and Ib2 sources and their cascodes
  foreach device xs1.xs1 xs2.xs1
    let margin = 1e3*(@n.xbias.{$device}.nsg13_lv_pmos[vds] - @n.xbias.{$device}.nsg13_lv_pmos[vdss])
    if margin < $source_low
      set source_low = "$&margin"
    end
  end
  foreach device xc1 xc2
    let margin = 1e3*(@n.xbias.{$device}.nsg13_lv_pmos[vds] - @n.xbias.{$device}.nsg13_lv_pmos[vdss])
    if margin < $source_low
      set source_low = "$&margin"
    end
  end

  * cascodes M1C and M2C
  foreach device xm1c xm2c
    let margin = 1e3*(@n.xmirror.{$device}.nsg13_lv_nmos[vds] - @n.xmirror.{$device}.nsg13_lv_nmos[vdss])
    if margin < $cascode_low
      set cascode_low = "$&margin"
    end
  end
end

echo "margins: smallest in A1 at $a1_where, in A2 at $a2_where"
let sat_a1_mv = $a1_low
let sat_a2_mv = $a2_low
let sat_mirror_mv = $mirror_low
let sat_cascode_mv = $cascode_low
let sat_sources_mv = $source_low
print sat_a1_mv sat_a2_mv sat_mirror_mv sat_cascode_mv sat_sources_mv
.endc
.end
