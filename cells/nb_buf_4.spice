* nb_buf_4
.subckt nb_buf_4 A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=3.88u l=0.13u ng=4 m=1
.ends nb_buf_4
