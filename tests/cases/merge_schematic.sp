* Finger merge test cell
.subckt pair in out bias vdd vss
XMA out in tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.68p ps=5.52u pd=4.36u
XMB1 out bias tail vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 out bias tail vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC out bias tail vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.57p ad=0.57p ps=3.57u pd=3.57u
XMD out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 out vss cap_cmim w=5u l=5u
.ends pair

.subckt top in out bias vdd vss
xcell in out bias vdd vss pair
.ends top
