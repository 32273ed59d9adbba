* core, extracted by Magic
.subckt pair D1 D2 G1 G2 VSS
X0 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 VSS G1 D1 VSS sg13_lv_nmos ad=0.3p pd=2.3u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 D2 G2 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X3 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.26u pre_layout=0
X4 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u
+ as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X5 D1 VSS rppd l=38.4u w=0.5u b=0
C0 D1 VSS 1.5f
.ends pair
