* nb_nand2_2
.subckt nb_nand2_2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1.94u l=0.13u ng=2 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.94u l=0.13u ng=2 m=1
XMNA1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNA2 Y A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends nb_nand2_2
