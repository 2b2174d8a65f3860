* delay and slew of {cell}: one input ramps up and back down, the others hold the side state
{models}
.temp {temp}
{options}
.include {netlist}
.param ramp_rise=50p ramp_fall=50p load=5f start=100p settle=2n
{parameters}
xdut {ports} {cell}
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
{inputs}
cload {output} 0 {{load}}
.end
