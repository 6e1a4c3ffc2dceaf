* read driver let-go level, static sweep of the enable pair
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
xdut a r rb z vdd vss nb_readdrv_1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
vr r 0 1.2
brb rb 0 v=1.2-v(r)
vz z 0 0.6
.control
set num_threads=1
dc vr 1.2 0 -0.001
let share = i(vz) / i(vz)[0]
meas dc let_go_low when share=0.1 cross=1
alter va dc=0
dc vr 1.2 0 -0.001
let share = i(vz) / i(vz)[0]
meas dc let_go_r when share=0.1 cross=1
let let_go_high = 1.2 - let_go_r
print let_go_high
quit
.endc
.end
