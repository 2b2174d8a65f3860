* an inverter in the kit's CDL form whose devices name models that no library holds
.subckt missing_model_inv A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nfet_missing w=0.65 l=0.15 topography=normal
M1 Y A VPWR VPB pfet_missing w=1.0 l=0.15 topography=normal
.ends missing_model_inv
