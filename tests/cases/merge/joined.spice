* a joined source/drain device, written as Magic writes the varactors (test case for layout/merge.py):
* the side's whole diffusion on X0, as = 0 on the other fingers; two dummies with as = 0
.subckt joined SP VT VSS
X0 SP VT SP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=5.13p ps=64.8u w=5u l=0.5u pre_layout=0
X1 SP VT SP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X2 SP VT SP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1.1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1.1u pre_layout=0
Cw0 SP VSS 3f
.ends joined
