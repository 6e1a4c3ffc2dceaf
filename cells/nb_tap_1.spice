* nb_tap_1
.subckt nb_tap_1 VDD VSS
.ends nb_tap_1
