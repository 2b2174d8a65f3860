* hd inv_1 driven up and down by a straight ramp into 6.5 fF, written apart from elvt's deck templates
.lib {models} tt
.temp 25
xn gnd_rail a out gnd_rail sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp supply a out well sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vsupply supply 0 1.8
vwell well 0 1.8
vground gnd_rail 0 0
* 53 ps between 20% and 80% is a full ramp of 88.33 ps; each edge then holds for 3 ns
va a 0 pwl(0 0 100p 0 188.33p 1.8 3.18833n 1.8 3.27667n 0)
cload out 0 6.5f
.end
