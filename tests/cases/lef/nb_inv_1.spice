* nb_inv_1, two devices on A and Y
.subckt nb_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2u w=0.5u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos ad=0.4p pd=2u as=0.1p ps=2u w=1u l=0.13u
Cw0 A VSS 1e-16
.ends nb_inv_1
