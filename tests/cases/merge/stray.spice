* a line that is no SPICE statement (test case for layout/merge.py)
.subckt stray A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u
%% 0.76p 4.38u
.ends stray
