* nb_fill_1
.subckt nb_fill_1 VDD VSS
.ends nb_fill_1
