* nb_tie_1
.subckt nb_tie_1 HI LO VDD VSS
XMP HI LO VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMN LO HI VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends nb_tie_1
