* nb_inv_1 with a value that is no number
.subckt nb_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2u w=half l=0.13u
.ends nb_inv_1
