* fingers, written as Magic writes an extracted block (test case for layout/merge.py)
.subckt fingers A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X7 A VSS cap_cmim l=10u w=10u
X2 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u
+ as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.18u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.18u pre_layout=0
X9 A G B VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X11 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.18u pre_layout=0
X10 A G B VSS sg13_lv_nmos ad=1.14p pd=6.58u as=1.52p ps=8.76u w=8u l=0.18u ng=2 pre_layout=0
Cw0 A B 1.5e-14
Cw1 A VSS 2.1f
Rfloat0 net_1_5 0 1e15
.ends fingers
