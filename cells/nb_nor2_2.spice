* nb_nor2_2
.subckt nb_nor2_2 A B Y VDD VSS
XMPA1 p1 A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMPB1 Y B p1 VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMPA2 p2 A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMPB2 Y B p2 VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMNA Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMNB Y B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends nb_nor2_2
