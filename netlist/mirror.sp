* Kimro mirror devices

.subckt kimro_mirror IN Y2 OUT G K VB VSS

* mirror pair, four units each
* Each unit is its own instance, because the kit draws one width error for
* an instance whatever its m. A unit is a series stack of six 8.5 um
* segments, because the kit's MOS cell draws L of 10 um at most.
XM1U1 D1 G VSS kimro_mirror_unit $ M1 unit, gm/Id of 10 at 1 uA and 449 um2 in all for the copy sigma
XM1U2 D1 G VSS kimro_mirror_unit
XM1U3 D1 G VSS kimro_mirror_unit
XM1U4 D1 G VSS kimro_mirror_unit
XM2U1 D2 G VSS kimro_mirror_unit $ M2 unit, equal to the M1 units
XM2U2 D2 G VSS kimro_mirror_unit
XM2U3 D2 G VSS kimro_mirror_unit
XM2U4 D2 G VSS kimro_mirror_unit

* cascodes on VB
XM1C IN VB D1 VSS sg13_lv_nmos w=2u l=2u m=8 $ weak inversion up to 2.5 uA, long so D1 follows D2 closely
XM2C Y2 VB D2 VSS sg13_lv_nmos w=2u l=2u m=8 $ equal to M1C

* output device
XM3 OUT K Y2 VSS sg13_lv_nmos w=120u l=2u ng=12 $ long and wide, weak inversion at 2 uA keeps its gate low enough for A2 at slow_cold

* slow Y2 down
* At 10 nA only 10 nA restores Y2. Without XCY2 a start-up can leave Y2
* swinging far enough to take M2C out of saturation, and the M2 gate-drain
* capacitance then kicks G into a limit cycle with the input loop.
* After a falling LED edge M2 carries less than Ib2 until the photodiode has
* refilled, and Y2 holds that owed copy until it clips near VDD. Whatever is
* clipped is counted as extra copy.
XCY2 Y2 VSS cap_cmim w=20u l=20u $ 0.6 pF, holds enough of the owed copy for the wide pulse's charge at fast_hot and 1.08 V
.ends kimro_mirror
