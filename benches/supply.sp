Kimro core supply rejection
.include ../netlist/core.sp

* photocurrent before the first step
.param ipd=10n

* supply with its ripple
VDD vdd 0 dc {vdd} ac 1

* Hang the photodiode from VDD through a 0 V source. Giving that source the
* supply's ripple with the opposite sign keeps the photodiode on a quiet
* supply, so the copy error then holds the core's own rejection alone.
VPDS vdd pdsup dc 0 ac 0
IPD pdsup pd {ipd}
CPD pdsup pd 20p
RPD pdsup pd 1G
VSENSE pd in 0

* reference current with its pin capacitance
IREF vdd iref 1u
CREF iref 0 1p

* RST_N released to VDD through a driver resistance, so it follows the supply
RRST vdd rst_n 1k

* output held at 0.8 V
VOUT out 0 0.8

Xcore in out iref rst_n nbias vdd 0 kimro_core

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

.options reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set unit = _na_per_v

foreach ipd 10n 1u
  alter ipd dc=$ipd

  * check the operating point
  op
  set point_valid = 1
  if v(in) < 0.3 or v(in) > 0.7
    echo "supply: V(IN) = $&v(in) V at $ipd is off its range, no figures from it"
    set point_valid = 0
  end

  foreach quiet 0 1
    if $quiet = 1
      echo "supply: $ipd, photodiode on a quiet supply"
      alter vpds ac=1
    else
      echo "supply: $ipd, photodiode on VDD"
      alter vpds ac=0
    end

    * Take the DC figure from the small-signal run at 1 uHz. Operating points
    * at +/- 10 mV differ by less than their convergence tolerance.
    ac dec 1 1e-6 1e5
    let copy = -i(vout)
    let input = i(vsense)
    let error = copy - input

    if $point_valid = 1
      let points = length(frequency)
      set frequencies_valid = 0
      if points = 12
        if abs(frequency[0] - 1e-6) < 1e-9 and abs(frequency[9] - 1e3) < 1e-3 and abs(frequency[11] - 1e5) < 1e-1
          set frequencies_valid = 1
        end
      end
      if $frequencies_valid = 0
        echo "supply: AC frequencies are not 1 uHz, 1 kHz and 100 kHz, no figures"
      else
        let input_dc = 1e9*real(input[0])
        let copy_dc = 1e9*real(copy[0])
        let error_dc = 1e9*real(error[0])
        let input_1k = 1e9*mag(input[9])
        let input_100k = 1e9*mag(input[11])
        let copy_1k = 1e9*mag(copy[9])
        let copy_100k = 1e9*mag(copy[11])
        let error_1k = 1e9*mag(error[9])
        let error_100k = 1e9*mag(error[11])
        if $quiet = 0
          echo "psr_input_dc_$ipd$unit = $&input_dc"
          echo "psr_input_1k_$ipd$unit = $&input_1k"
          echo "psr_input_100k_$ipd$unit = $&input_100k"
          echo "psr_copy_dc_$ipd$unit = $&copy_dc"
          echo "psr_copy_1k_$ipd$unit = $&copy_1k"
          echo "psr_copy_100k_$ipd$unit = $&copy_100k"
          echo "psr_error_dc_$ipd$unit = $&error_dc"
          echo "psr_error_1k_$ipd$unit = $&error_1k"
          echo "psr_error_100k_$ipd$unit = $&error_100k"
        else
          echo "psr_core_dc_$ipd$unit = $&error_dc"
          echo "psr_core_1k_$ipd$unit = $&error_1k"
          echo "psr_core_100k_$ipd$unit = $&error_100k"
        end
      end
    end
  end
end
.endc
.end
