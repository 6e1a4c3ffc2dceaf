* nb_bitlatch_1 D to Q by pulse source, trapezoidal integration
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
xlatch d p pb q vdd vss nb_bitlatch_1
vsupply vdd 0 1.2
vground vss 0 0
vp p 0 1.2
vpb pb 0 0
vd d 0 pulse(0 1.2 1n {ramp} {ramp} 2n 10n)
cq q 0 {load}
.control
set num_threads=1
set wr_singlescale
tran 0.5p 6n 0 0.5p
wrdata {output} v(d) v(q)
quit
.endc
.end
