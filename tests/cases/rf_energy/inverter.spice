* inverter, extracted by Magic
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.15p ps=1.6u w=1u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.3p pd=2.6u
+ as=0.25p ps=2.4u w=1.5u l=0.13u pre_layout=0
C0 A Y 0.5f
C1 A VSS 1.2e-15
C2 Y VDD 2f
.ends inverter
