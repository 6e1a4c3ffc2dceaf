* nb_bitlatch_1
.subckt nb_bitlatch_1 D P PB Q VDD VSS
XMP1 pd D VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMP2 X PB pd VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMN2 X P nd VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN1 nd D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP5 Q X VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMN5 Q X VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP3 X P pf VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP4 pf Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN3 X PB nf VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
XMN4 nf Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1
.ends nb_bitlatch_1
