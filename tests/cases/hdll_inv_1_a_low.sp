* hdll inv_1 with A low, written apart from elvt's deck templates, with the CDL's stress terms
{models}
.temp 25
.option gmin=1e-15
xn gnd_rail a out gnd_rail sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
xp supply a out well sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 sa=0.265 sb=0.265 sd=0.28
vsupply supply 0 1.8
vwell well 0 1.8
vground gnd_rail 0 0
va a 0 0
.end
