Kimro model, leakage into the integrator node
.include model_cells.spice

* supply and reset level
VDD vdd 0 {vdd}
Xrefs vth vrst bench_references

* switch held open, INT held at each level
VRESETN reset_n 0 {vdd}
VINT int 0 0.8

* comparator bias as in the core
IBIAS 0 nbias 1u
XBIAS nbias nbias 0 0 sg13_lv_nmos w=2u l=2u

* integrator and the comparator input on INT
XINT int vrst reset_n vdd 0 kimro_integrator
XCMP int vth trip nbias vdd 0 kimro_comparator
CTRIP trip 0 5f

.options reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set numdgt=10

* Print the current drawn from INT at three levels
foreach level 0.65 0.8 0.95
  alter vint dc=$level
  op
  let drawn = -i(vint)
  echo "leak_point $&v(int) $&drawn"
end
.endc
.end
