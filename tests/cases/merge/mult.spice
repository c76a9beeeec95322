* an instance with m = 2 (test case for layout/merge.py)
.subckt mult A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u m=2
.ends mult
