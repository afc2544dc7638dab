* top, extracted by Magic
.subckt top in out bias vdd vss
X0 out in xcell_tail vss sg13_lv_nmos ad=0.34p pd=2.18u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X1 xcell_tail in out vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.34p ps=2.18u w=2u l=0.13u pre_layout=0
X2 out bias xcell_tail vss sg13_lv_nmos ad=0.17p pd=1.34u as=0.17p ps=1.34u w=1u l=0.26u pre_layout=0
X3 xcell_tail bias out vss sg13_lv_nmos ad=0.17p pd=1.34u as=0.17p ps=1.34u w=1u l=0.26u pre_layout=0
X4 out bias xcell_tail vss sg13_lv_nmos ad=0.19p pd=1.19u as=0.19p ps=1.19u w=1u l=0.13u pre_layout=0
X5 out bias xcell_tail vss sg13_lv_nmos ad=0.19p pd=1.19u as=0.19p ps=1.19u w=1u l=0.13u pre_layout=0
X6 xcell_tail bias out vss sg13_lv_nmos ad=0.19p pd=1.19u as=0.19p ps=1.19u w=1u l=0.13u pre_layout=0
X7 out in vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 out vss cap_cmim l=5u w=5u
Cw0 out in 1.5e-15
Cw1 xcell_tail vss 2.25e-15
.ends top
