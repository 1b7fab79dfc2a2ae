Kimro model, copy gain and offset of the core
.include model_cells.spice

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 1u

* current into the pin, sensed, with the photodiode's capacitance
IIN vdd pd 1u
CPD vdd pd 20p
VSENSE pd in 0

* reset released through a driver resistance
VRSTN rst_src 0 {vdd}
RRSTN rst_src rst_n 1k

* output held at the middle of the ramp, with the channel's wire from the
* core to the integrator and comparator
VOUT out 0 dc 0.8 ac 1
CWINT out 0 40f

* core, then the comparator tail unit that NBIAS feeds
Xcore in out iref rst_n nbias vdd 0 kimro_core
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

.options reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set numdgt=10

* Print the copy at four currents
foreach current 10n 100n 1u 2u
  alter iin dc=$current
  op
  let pin = i(vsense)
  let copy = -i(vout)
  if v(in) < 0.3 or v(in) > 0.7
    echo "model_copy: V(IN) = $&v(in) V is off its range"
  else
    echo "copy_point $&pin $&copy"
  end
end

* Print the output capacitance with its wire at 1 uA, which adds to C_int
alter iin dc=1u
ac lin 1 100k 100k
let load = -imag(i(vout))/(2*pi*100e3)
echo "output_load $&load"
.endc
.end
