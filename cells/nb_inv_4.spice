* nb_inv_4
.subckt nb_inv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XMP Y A VDD VDD sg13_lv_pmos w=3.88u l=0.13u ng=4 m=1
.ends nb_inv_4
