* nb_pulsegen_1
.subckt nb_pulsegen_1 CLK EN DLY CLKDB PCLK VDD VSS
XMN1 c1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
XMP1 c1 CLK VDD VDD sg13_lv_pmos w=0.50u l=0.45u ng=1 m=1
XMN2 c2 c1 VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
XMP2 c2 c1 VDD VDD sg13_lv_pmos w=0.50u l=0.45u ng=1 m=1
XMN3 CLKDB c2 VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
XMP3 CLKDB c2 VDD VDD sg13_lv_pmos w=0.50u l=0.45u ng=1 m=1
XMPA n1 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
XMPB n1 EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
XMPC n1 DLY VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
XMNA1 n1 CLK na1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB1 na1 EN nb1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNC1 nb1 DLY VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNA2 n1 CLK na2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB2 na2 EN nb2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNC2 nb2 DLY VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMND PCLK n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XMPD PCLK n1 VDD VDD sg13_lv_pmos w=3.88u l=0.13u ng=4 m=1
.ends nb_pulsegen_1
