* one device group of every primitive that a floorplan part draws
.subckt amp VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
* input pairs
xn1 OUTN INP TN VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
xn2 OUTP INN TN VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
xp1 OUTN INP TP VDD sg13_hv_pmos w=16u l=1u ng=1 m=1
xp2 OUTP INN TP VDD sg13_hv_pmos w=16u l=1u ng=1 m=1
* loads
xrp OUTP VCM VSS rppd w=0.5u l=200u
xrn OUTN VCM VSS rppd w=0.5u l=200u
* loop
xo1 a OUTN TO VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xo2 b OUTP TO VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xm1 a a VDD VDD sg13_hv_pmos w=3u l=2u ng=1 m=1
xm3 c a VDD VDD sg13_hv_pmos w=3u l=2u ng=1 m=1
xcr c VSS cap_cmim w=20u l=20u
xc1 OUTP c TC VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xc2 OUTN VCM TC VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
.ends amp
