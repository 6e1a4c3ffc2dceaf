* nb_readdrv_1
.subckt nb_readdrv_1 A R RB Z VDD VSS
XMP1 pz A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMP2 Z RB pz VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN2 Z R nz VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
XMN1 nz A VSS VSS sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
.ends nb_readdrv_1
