Kimro model, comparator trip levels
.include model_cells.spice

* supply and threshold
VDD vdd 0 {vdd}
Xrefs vth vrst bench_references

* INT down from 0.7 to 0.6 V and back at 1 mV/us, slow against the
* comparator's delay of a few tens of ns
VINT int_src 0 PWL(0 0.7 100u 0.6 200u 0.7)
RINT int_src int 100

* comparator bias as in the core
IBIAS 0 nbias 1u
XBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u

* comparator loaded by the one-shot, held in reset
VRSTN rst_n 0 0
XCMP int vth trip nbias vdd 0 kimro_comparator
XOS trip rst_n reset_n pulse vdd 0 kimro_oneshot

.csparam vddc={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=10
save int trip
tran 10n 200u 0 100n

* Print INT where TRIP crosses half the supply
let half = 0.5*vddc
let trip_fall_time = -1
let trip_rise_time = -1
meas tran trip_fall_time when v(trip)=$&half rise=1
meas tran trip_rise_time when v(trip)=$&half fall=1
if (trip_fall_time > 0) & (trip_rise_time > trip_fall_time)
  meas tran falling_v find v(int) at=$&trip_fall_time
  meas tran rising_v find v(int) at=$&trip_rise_time
  echo "trip_levels $&falling_v $&rising_v"
else
  echo "model_comparator: TRIP does not switch once each way"
end
.endc
.end
