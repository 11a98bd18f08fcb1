v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_buffer  Squares the ring output for the logic} 0 0 0 0 0.5 0.5 {}
T {typed out by draw_ring.py; edit the script, not this file} 0 60 0 0 0.25 0.25 {}
L 4 0 100 1100 100 {}
C {devices/iopin.sym} 100 140 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} 260 140 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 420 140 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 580 140 0 0 {name=p4 lab=out}
T {Input trigger} 0 220 0 0 0.35 0.35 {}
L 4 0 260 1100 260 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=Mpin1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l1 lab=pup}
C {devices/lab_pin.sym} 80 340 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 310 0 1 {name=l3 lab=vreg}
C {devices/lab_pin.sym} 120 340 0 1 {name=l4 lab=vreg}
T {long L: low crowbar on slow edges} 210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 480 0 0 {name=Mpin2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l5 lab=trig}
C {devices/lab_pin.sym} 80 480 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 120 450 0 1 {name=l7 lab=pup}
C {devices/lab_pin.sym} 120 480 0 1 {name=l8 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=Mnin2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l9 lab=trig}
C {devices/lab_pin.sym} 80 620 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 120 650 0 1 {name=l11 lab=pdn}
C {devices/lab_pin.sym} 120 620 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=Mnin1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 1 {name=l13 lab=pdn}
C {devices/lab_pin.sym} 80 760 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 120 790 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 760 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=Mpfb
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 580 340 0 0 {name=l18 lab=trig}
C {devices/lab_pin.sym} 620 310 0 1 {name=l19 lab=pup}
C {devices/lab_pin.sym} 620 340 0 1 {name=l20 lab=vreg}
T {sets the hysteresis} 710 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=Mnfb
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 580 480 0 0 {name=l22 lab=trig}
C {devices/lab_pin.sym} 620 510 0 1 {name=l23 lab=pdn}
C {devices/lab_pin.sym} 620 480 0 1 {name=l24 lab=vss}
T {Output inverters} 0 880 0 0 0.35 0.35 {}
L 4 0 920 1100 920 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=Mpsharp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l25 lab=sharp}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l26 lab=trig}
C {devices/lab_pin.sym} 120 970 0 1 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l28 lab=vreg}
T {small: edges are already fast} 210 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=Mnsharp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l29 lab=sharp}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l30 lab=trig}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mpdrive
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l34 lab=sharp}
C {devices/lab_pin.sym} 620 970 0 1 {name=l35 lab=vreg}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l36 lab=vreg}
T {drives one logic input} 710 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1140 0 0 {name=Mndrive
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l38 lab=sharp}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l40 lab=vss}
