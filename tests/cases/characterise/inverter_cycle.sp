* nb_inv_1 through one cycle, trapezoidal integration
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
xinverter a y vdd vss nb_inv_1
vsupply vdd 0 1.2
vground vss 0 0
va a 0 pulse(0 1.2 1n {ramp} {ramp} 3n 10n)
cy y 0 {load}
.control
set num_threads=1
set wr_singlescale
tran 0.5p 9n 0 0.5p
wrdata {output} i(vsupply)
quit
.endc
.end
