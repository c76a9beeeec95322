* a width in a unit that cannot be read (test case for layout/merge.py)
.subckt unit A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4q l=0.18u
.ends unit
