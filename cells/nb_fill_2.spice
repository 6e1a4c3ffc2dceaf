* nb_fill_2
.subckt nb_fill_2 VDD VSS
.ends nb_fill_2
