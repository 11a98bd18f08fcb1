v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbe_stack  Two emitter-fed pnp drops} 0 -300 0 0 0.4 0.4 {}
T {largest pnp cell: 2 uA at a low current density,} 60 -40 0 0 0.2 0.2 {}
T {so VBE stays well clear of high injection} 60 -20 0 0 0.2 0.2 {}
T {same cell as Q1: equal drops, vcs = 2 VBE} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 -100 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 300 -100 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=p1 lab=mid}
C {devices/lab_pin.sym} 80 -100 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=p3 lab=vss}
C {devices/lab_pin.sym} 320 -130 0 1 {name=p4 lab=vcs}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p5 lab=mid}
C {devices/lab_pin.sym} 320 -70 0 1 {name=p6 lab=vss}
C {devices/iopin.sym} 500 -200 0 0 {name=p7 lab=vcs}
C {devices/iopin.sym} 500 -170 0 0 {name=p8 lab=mid}
C {devices/iopin.sym} 500 -140 0 0 {name=p9 lab=vss}
