* Cut from the cells.spice of the offset bench, tt mismatch sample 1 (make offset)
.subckt fp_colslice BL BLB PCH_N WDE D SAE Q VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=9.7244p ps=99.68u w=1.5u l=0.13u pre_layout=0
X1 VDD SAE sn VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 pw2 wdeb VDD VDD sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
Cw0 BL BLB 3.25337e-15
Cw1 BL D 1.4376e-16
Cw2 BL PCH_N 2.954e-17
.ends fp_colslice
