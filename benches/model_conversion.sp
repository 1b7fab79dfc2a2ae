Kimro model, conversion timing at 1 uA
.include model_cells.spice
.include model_trip.spice
.csparam vddc={vdd}

* supply, threshold and reset level
VDD vdd 0 {vdd}
Xrefs vth vrst bench_references

* reset released through a driver resistance
VRSTN rst_src 0 {vdd}
RRSTN rst_src rst_n 1k

* comparator bias as in the core
IBIAS 0 nbias 1u
XBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u

* copy of 1 uA
IINT int 0 1u

* blocks under test, PULSE loaded by the counter input and wire
XINT int vrst reset_n vdd 0 kimro_integrator
XCMP int vth trip nbias vdd 0 kimro_comparator
XOS trip rst_n reset_n pulse vdd 0 kimro_oneshot
CPULSE pulse 0 20f

.ic v(int)=0.95

* The default integration method, as in the reset bench, because gear
* stopped at VTH on a trip there.
.options reltol=1e-4
.control
set num_threads=1
set numdgt=10
save int vrst reset_n pulse
tran 2n 42u

* Measure the second to fourth cycles, clear of the start
let half = 0.5*vddc
let cycle = 2
while cycle <= 4
  let crossing = -1
  let opening = -1
  let rising = -1
  let falling = -1
  meas tran crossing when v(int)=$&vtrip fall=$&cycle
  if crossing > 0
    meas tran opening when v(reset_n)=$&half rise=1 td=$&crossing
    meas tran rising when v(pulse)=$&half rise=1 td=$&crossing
    meas tran falling when v(pulse)=$&half fall=1 td=$&crossing
  end
  if (crossing > 0) & (opening > crossing) & (falling > rising) & (rising > crossing) & (opening < 37u)
    * Take the restart level from the ramp extrapolated back to the opening
    let near = opening + 5n
    let far = opening + 25n
    let slope_start = opening + 0.5u
    let slope_end = opening + 4.5u
    meas tran int_near find v(int) at=$&near
    meas tran int_far find v(int) at=$&far
    meas tran reset_level find v(vrst) at=$&opening
    meas tran int_start find v(int) at=$&slope_start
    meas tran int_end find v(int) at=$&slope_end
    let restart = reset_level - int_near + (int_far - int_near)/4
    let slope = (int_start - int_end)/(slope_end - slope_start)
    let dead = opening - crossing
    let width = falling - rising
    echo "cycle $&cycle $&dead $&width $&restart $&slope $&reset_level"
  else
    echo "model_conversion: cycle $&cycle is incomplete"
  end
  let cycle = cycle + 1
end
.endc
.end
