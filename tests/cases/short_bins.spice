* a made-up flavour whose shortest bin starts at 0.17 um, with rdswmin and rswmin beside the limits
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8 d g s b made_model l={l} w={w}
.model made_model.1 nmos
+ level = 54 lmin = 1.7E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 7E-6 rdswmin = 0 version = 4.5
.model made_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 7E-6 rswmin = 0
.model made_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.7E-7 wmin = 3E-6
+ wmax = 7E-6
.ends sky130_fd_pr__nfet_01v8
