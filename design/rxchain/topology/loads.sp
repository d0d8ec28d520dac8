* cells bpload=bandpass.input
* the band-pass input pair as a load of stage 2 in its bench: the same devices, drains at VDD
.subckt {cell} VDD VSS INP INN S
xl1 VDD INP S VSS sg13_hv_nmos w={this.w}u l={this.l}u ng=1 m=1
xl2 VDD INN S VSS sg13_hv_nmos w={this.w}u l={this.l}u ng=1 m=1
.ends {cell}
