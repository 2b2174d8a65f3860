* a made-up flavour with a bin that has no wmax
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b made_model l={l} w={w}
.model made_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ rdswmin = 0 version = 4.5
.ends sky130_fd_pr__nfet_01v8
