* a Magic netlist with a garbled line (test case for layout/merge.py)
.subckt garbled A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X1 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps= w=4u l=0.18u pre_layout=0
.ends garbled
