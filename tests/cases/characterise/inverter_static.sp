* nb_inv_1 at rest with A low and with A high
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
xlow alow ylow vdd vss nb_inv_1
xhigh ahigh yhigh vddhigh vss nb_inv_1
vsupply vdd 0 1.2
vsupplyhigh vddhigh 0 1.2
vground vss 0 0
valow alow 0 0
vahigh ahigh 0 1.2
.control
set num_threads=1
op
print i(vsupply) i(vsupplyhigh) i(vahigh)
quit
.endc
.end
