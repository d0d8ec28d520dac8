* cells ota_int=bandpass.integrator ota_load=bandpass.load
* symmetric OTA of Fig. 25: OUT = Gm (INP - INN), its tail sunk by the bias bank
* the PMOS outputs are bandpass.mirror_p.ratio units each, so Gm is that ratio times the pair's gm
.subckt {cell} VDD VSS INP INN OUT TAIL
xi1 a INN TAIL VSS sg13_hv_nmos w={this.w}u l={this.l}u ng=1 m=1
xi2 b INP TAIL VSS sg13_hv_nmos w={this.w}u l={this.l}u ng=1 m=1
xm1 a a VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1 m=1
xm2 b b VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1 m=1
* repeat bandpass.mirror_p.ratio
xm3_{n} c a VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1
* repeat bandpass.mirror_p.ratio
xm4_{n} OUT b VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1
xm5 c c VSS VSS sg13_hv_nmos w={bandpass.mirror_n.w}u l={bandpass.mirror_n.l}u ng=1 m=1
xm6 OUT c VSS VSS sg13_hv_nmos w={bandpass.mirror_n.w}u l={bandpass.mirror_n.l}u ng=1 m=1
.ends {cell}
