* antsix_capbank: binary MIM bank on a differential node pair
.subckt antsix_capbank p n t0 t1 t2 t3 vss wf=10 lf=10 wu=4 lu=4 ws=2

* fixed part, top plate on the node
xcfp p vss sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}
xcfn n vss sky130_fd_pr__cap_mim_m3_1 w={wf} l={lf}

* switched units, side p
* Units are separate instances so that each draws its own mismatch.
xc0ap p b0p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc1ap p b1p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc1bp p b1p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2ap p b2p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2bp p b2p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2cp p b2p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2dp p b2p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3ap p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3bp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3cp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3dp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3ep p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3fp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3gp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3hp p b3p sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
* switches, 2 um of nfet per unit keeps Ron*Cu below 10 ps
xs0p b0p t0 vss vss sky130_fd_pr__nfet_01v8 w={1*ws} l=0.15 nf=1 ad={1*ws*0.29} as={1*ws*0.29} pd={1*(2*ws+0.58)} ps={1*(2*ws+0.58)}
xs1p b1p t1 vss vss sky130_fd_pr__nfet_01v8 w={2*ws} l=0.15 nf=2 ad={2*ws*0.29} as={2*ws*0.29} pd={2*(2*ws+0.58)} ps={2*(2*ws+0.58)}
xs2p b2p t2 vss vss sky130_fd_pr__nfet_01v8 w={4*ws} l=0.15 nf=4 ad={4*ws*0.29} as={4*ws*0.29} pd={4*(2*ws+0.58)} ps={4*(2*ws+0.58)}
xs3p b3p t3 vss vss sky130_fd_pr__nfet_01v8 w={8*ws} l=0.15 nf=8 ad={8*ws*0.29} as={8*ws*0.29} pd={8*(2*ws+0.58)} ps={8*(2*ws+0.58)}

* switched units, side n
xc0an n b0n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc1an n b1n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc1bn n b1n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2an n b2n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2bn n b2n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2cn n b2n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc2dn n b2n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3an n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3bn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3cn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3dn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3en n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3fn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3gn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc3hn n b3n sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
* switches
xs0n b0n t0 vss vss sky130_fd_pr__nfet_01v8 w={1*ws} l=0.15 nf=1 ad={1*ws*0.29} as={1*ws*0.29} pd={1*(2*ws+0.58)} ps={1*(2*ws+0.58)}
xs1n b1n t1 vss vss sky130_fd_pr__nfet_01v8 w={2*ws} l=0.15 nf=2 ad={2*ws*0.29} as={2*ws*0.29} pd={2*(2*ws+0.58)} ps={2*(2*ws+0.58)}
xs2n b2n t2 vss vss sky130_fd_pr__nfet_01v8 w={4*ws} l=0.15 nf=4 ad={4*ws*0.29} as={4*ws*0.29} pd={4*(2*ws+0.58)} ps={4*(2*ws+0.58)}
xs3n b3n t3 vss vss sky130_fd_pr__nfet_01v8 w={8*ws} l=0.15 nf=8 ad={8*ws*0.29} as={8*ws*0.29} pd={8*(2*ws+0.58)} ps={8*(2*ws+0.58)}

.ends antsix_capbank
