* nb_wordgate_4
.subckt nb_wordgate_4 PCLK SA SB P PB VDD VSS
XMPA n1 PCLK VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMPB n1 SA VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMPC n1 SB VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMNA n1 PCLK na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB na SA nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNC nb SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=2 m=1
XMNQ PB n2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=4 m=1
XMPQ PB n2 VDD VDD sg13_lv_pmos w=2.60u l=0.13u ng=4 m=1
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=1.62u l=0.13u ng=2 m=1
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=1.94u l=0.13u ng=2 m=1
XMNP P n3 VSS VSS sg13_lv_nmos w=2.43u l=0.13u ng=3 m=1
XMPP P n3 VDD VDD sg13_lv_pmos w=2.91u l=0.13u ng=3 m=1
.ends nb_wordgate_4
