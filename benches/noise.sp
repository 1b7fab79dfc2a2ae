Kimro core copy noise
.include ../netlist/core.sp

* photocurrent before the first step
.param ipd=10n

* supply
VDD vdd 0 {vdd}

* photodiode, the noise input, and sense source
IPD vdd pd dc {ipd} ac 1
CPD vdd pd 20p
RPD vdd pd 1G
VSENSE pd in 0

* reference current with its pin capacitance
IREF vdd iref 1u
CREF iref 0 1p

* RST_N released to VDD through a driver resistance
RRST vdd rst_n 1k

* output held at 0.8 V
VOUT out 0 0.8

* Sense the copy with a CCVS of 1 Ohm on VOUT, so the output noise in V
* reads as the copy's noise in A. It carries no current into the circuit and
* makes no noise.
HSENSE sense 0 VOUT 1

Xcore in out iref rst_n nbias vdd 0 kimro_core

* comparator tail unit on NBIAS
XNL nbias_load nbias 0 0 sg13_lv_nmos w=2u l=2u
VNL nbias_load 0 0.6

* Select Sparse, because KLU breaks .noise.
.options sparse reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set density = _fa_rthz
set rms = _pa
set under = _
set hertz = hz_
set band = band_

foreach ipd 10n 1u
  alter ipd dc=$ipd

  * check the operating point
  op
  set point_valid = 1
  if v(in) < 0.3 or v(in) > 0.7
    echo "noise: V(IN) = $&v(in) V at $ipd is off its range, no figures from it"
    set point_valid = 0
  end

  * shot noise of the photocurrent alone, over 4.5 Hz for the band
  let photocurrent = @ipd[dc]
  let shot = 1e15*sqrt(2*echarge*photocurrent)
  let shot_band = 1e12*sqrt(2*echarge*photocurrent*4.5)
  if $point_valid = 1
    echo "shot_$ipd$density = $&shot"
    echo "shot_band_$ipd$rms = $&shot_band"
  end

  * with the photodiode's 1 GOhm shunt, then with it silent
  foreach shunt 1 0
    alter rpd noisy=$shunt
    if $shunt = 1
      set label = noise
      echo "noise: $ipd, shunt noise on"
    else
      set label = noise_core
      echo "noise: $ipd, shunt noise off"
    end

    * input-referred density at three frequencies
    foreach spot 1 10 1k
      noise v(sense) ipd lin 1 $spot $spot
      let input_noise = 1e15*inoise_spectrum
      let gain = onoise_spectrum/inoise_spectrum
      echo "noise: $spot Hz, output over input $&gain"
      if $point_valid = 1
        echo "$label$under$spot$hertz$ipd$density = $&input_noise"
      end
    end

    * integrated over 0.5 to 5 Hz, rms
    noise v(sense) ipd dec 20 0.5 5
    let input_band = 1e12*inoise_total
    if $point_valid = 1
      echo "$label$under$band$ipd$rms = $&input_band"
    end
  end
end
.endc
.end
