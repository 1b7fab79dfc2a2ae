* Kimro mirror core
.include stacks.sp
.include mirror.sp
.include amp_in.sp
.include amp_out.sp
.include bias.sp
.include vref.sp

.subckt kimro_core IN OUT IREF RST_N NBIAS VDD VSS
Xbias IREF NBIAS NR VB VREF VC VNA VPF VPC VP1 IN Y2 VDD VSS kimro_bias
Xmirror IN Y2 OUT G K VB VSS kimro_mirror
Xamp_in IN VREF VC VPF VPC G RST_N VNA NR ZU ZN VDD VSS kimro_amp_in
Xamp_out Y2 VREF VPF VPC K RST_N VNA ZU ZN VDD VSS kimro_amp_out
Xref VB NR VP1 VREF VDD VSS kimro_vref
.ends kimro_core
