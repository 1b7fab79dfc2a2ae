* Kimro edge wake for the slew boost
* The core instances it after A2, so that the older devices keep their
* mismatch draws in the sign-off's fixed samples.
.subckt kimro_wake IN ZU ZD VPF VNA VDD VSS

* edge sensor
* XWD carries the bias of XWB plus the current of XCW. At rest XCW carries
* none, so the sensor sits at its bias whatever the offsets of A1 and of the
* detectors, and only an edge of IN moves it.
XCW IN W cap_cmim w=52u l=52u $ 4 pF, W follows IN for about 1.4 us
XWB W VPF VDD VDD sg13_lv_pmos w=4u l=4u ng=2 $ 110 nA
XWD W W VSS VSS sg13_lv_nmos w=8u l=4u ng=2 $ diode in weak inversion, 2 fingers as the copies' unit

* rise and fall comparators
* R falls once XWD carries about 1.3 to 1.6 times its bias (IN about 15 to
* 20 mV up within a microsecond), F rises once it carries 0.6 to 0.8 times.
* Both trips sit 20 % or more from the bias at every corner, against a
* ratio sigma of about 4 %.
XWR R W VSS VSS sg13_lv_nmos w=16u l=4u ng=4 $ twice XWD
XWRP R VPF VDD VDD sg13_lv_pmos w=16u l=4u ng=8 $ four times XWB
XWF F W VSS VSS sg13_lv_nmos w=16u l=4u ng=4 $ twice XWD
XWFP F VPF VDD VDD sg13_lv_pmos w=8u l=4u ng=4 $ twice XWB
XIFP FB F VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ inverter, low threshold
XIFN FB F VSS VSS sg13_lv_nmos w=1u l=0.5u $ stronger than XIFP, so FB falls early as F rises

* hold
* Charge H on either edge and let XHS run it down, so the clamps stay open
* for about 40 to 65 us, longer where the PMOS threshold is higher. The
* charge switches are weak on purpose, because a hard step of H kicked IREF
* and stopped the pulse bench with a time step too small at slow_cold.
XHR H R VDD VDD sg13_lv_pmos w=0.5u l=1u $ about 15 uA, so H takes about 0.2 us to rise
XHF H FB VDD VDD sg13_lv_pmos w=0.5u l=1u $ as XHR
XCH H VSS cap_cmim w=42u l=42u $ 2.6 pF
XHS H VNA VSS VSS sg13_lv_nmos w=0.5u l=10u $ 18 nA

* detector clamps
* Hold ZU and ZD at VDD while H is low. Long devices keep their leakage at
* ff and 70 C well under the detectors' excess current when H is high.
XUC ZU H VDD VDD sg13_lv_pmos w=1u l=1u $ under 0.1 nA of leakage when open
XDC ZD H VDD VDD sg13_lv_pmos w=1u l=1u $ as XUC
.ends kimro_wake
