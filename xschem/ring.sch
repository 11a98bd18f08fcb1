v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring  Current-starved three-stage ring oscillator} 0 0 0 0 0.5 0.5 {}
T {typed out by draw_ring.py; edit the script, not this file} 0 60 0 0 0.25 0.25 {}
L 4 0 100 2100 100 {}
C {devices/iopin.sym} 100 140 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} 260 140 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 420 140 0 0 {name=p3 lab=vcs}
C {devices/iopin.sym} 580 140 0 0 {name=p4 lab=run}
C {devices/iopin.sym} 740 140 0 0 {name=p5 lab=osc}
T {Converter and mirrors} 0 220 0 0 0.35 0.35 {}
L 4 0 260 1100 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=Mconvert
W=0.7
L=4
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
C {devices/lab_pin.sym} 120 310 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 80 340 0 0 {name=l2 lab=vcs}
C {devices/lab_pin.sym} 120 370 0 1 {name=l3 lab=degen}
C {devices/lab_pin.sym} 120 340 0 1 {name=l4 lab=vss}
T {strong inversion at long L: curvature and headroom} 210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 480 0 0 {name=Rpoly
W=1
L=108
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 450 0 1 {name=l5 lab=degen}
C {devices/lab_pin.sym} 100 510 0 1 {name=l6 lab=rtap}
C {devices/lab_pin.sym} 80 480 0 0 {name=l7 lab=vss}
T {low TC share: sets the curvature balance} 210 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 620 0 0 {name=Rgeneric
W=0.5
L=770
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 590 0 1 {name=l8 lab=rtap}
C {devices/lab_pin.sym} 100 650 0 1 {name=l9 lab=vss}
T {84 kohm on field oxide: no junction to leak} 210 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 340 0 0 {name=Mpdiode
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 580 340 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 310 0 1 {name=l12 lab=vreg}
C {devices/lab_pin.sym} 620 340 0 1 {name=l13 lab=vreg}
T {wide lvt: low VSG leaves the converter VDS} 710 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 0 0 {name=Mpcopy
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 580 480 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 620 450 0 1 {name=l16 lab=vreg}
C {devices/lab_pin.sym} 620 480 0 1 {name=l17 lab=vreg}
T {L = 4: holds the copy ratio in weak inversion} 710 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=Mndiode
W=1
L=2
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
C {devices/lab_pin.sym} 620 590 0 1 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 580 620 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 620 650 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 620 0 1 {name=l21 lab=vss}
T {long L for copy accuracy} 710 610 0 0 0.2 0.2 {}
T {Starved stages} 0 740 0 0 0.35 0.35 {}
L 4 0 780 1600 780 {}
T {Stages 2 and 3 repeat stage 1} 0 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 880 0 0 {name=Mpsource1
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 1 {name=l22 lab=ptop1}
C {devices/lab_pin.sym} 80 880 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 120 850 0 1 {name=l24 lab=vreg}
C {devices/lab_pin.sym} 120 880 0 1 {name=l25 lab=vreg}
T {twice the diode: 5.6 uA} 210 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1020 0 0 {name=Mpswitch1
W=2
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
C {devices/lab_pin.sym} 120 1050 0 1 {name=l26 lab=ring1}
C {devices/lab_pin.sym} 80 1020 0 0 {name=l27 lab=osc}
C {devices/lab_pin.sym} 120 990 0 1 {name=l28 lab=ptop1}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l29 lab=vreg}
T {weak switches: their delay balances the curvature} 210 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1160 0 0 {name=Mnswitch1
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
C {devices/lab_pin.sym} 120 1130 0 1 {name=l30 lab=ring1}
C {devices/lab_pin.sym} 80 1160 0 0 {name=l31 lab=osc}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l32 lab=nbot1}
C {devices/lab_pin.sym} 120 1160 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=Mnsource1
W=1
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l34 lab=nbot1}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l37 lab=vss}
T {twice the diode} 210 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1440 0 0 {name=Cload1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1410 0 1 {name=l38 lab=ring1}
C {devices/lab_pin.sym} 100 1470 0 1 {name=l39 lab=vss}
T {about 250 fF with gates: 4 MHz} 210 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 880 0 0 {name=Mpsource2
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 1 {name=l40 lab=ptop2}
C {devices/lab_pin.sym} 580 880 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 620 850 0 1 {name=l42 lab=vreg}
C {devices/lab_pin.sym} 620 880 0 1 {name=l43 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=Mpswitch2
W=2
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
C {devices/lab_pin.sym} 620 1050 0 1 {name=l44 lab=ring2}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l45 lab=ring1}
C {devices/lab_pin.sym} 620 990 0 1 {name=l46 lab=ptop2}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l47 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=Mnswitch2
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
C {devices/lab_pin.sym} 620 1130 0 1 {name=l48 lab=ring2}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l49 lab=ring1}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l50 lab=nbot2}
C {devices/lab_pin.sym} 620 1160 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mnsource2
W=1
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l52 lab=nbot2}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1440 0 0 {name=Cload2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l56 lab=ring2}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 880 0 0 {name=Mpsource3
W=16
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l58 lab=ptop3}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l60 lab=vreg}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l61 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1020 0 0 {name=Mpswitch3
W=2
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
C {devices/lab_pin.sym} 1120 1050 0 1 {name=l62 lab=osc}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l63 lab=ring2}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l64 lab=ptop3}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l65 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1160 0 0 {name=Mnswitch3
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
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l66 lab=osc}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l67 lab=ring2}
C {devices/lab_pin.sym} 1120 1190 0 1 {name=l68 lab=nbot3}
C {devices/lab_pin.sym} 1120 1160 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=Mnsource3
W=1
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l70 lab=nbot3}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l71 lab=nbias}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1440 0 0 {name=Cload3 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1410 0 1 {name=l74 lab=osc}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l75 lab=vss}
T {Run control} 0 1560 0 0 0.35 0.35 {}
L 4 0 1600 2100 1600 {}
T {A stopped ring rests with every node high. The shunt stops the pull-downs, and osc is released before ring1 and ring2, so the ring never starts from the symmetric point.} 0 1610 0 0 0.2 0.2 {}
T {The holds draw through the stage current sources, so a stop loads the rail no more than a running ring.} 0 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1720 0 0 {name=Mnweak
W=0.5
L=20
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
C {devices/lab_pin.sym} 120 1690 0 1 {name=l76 lab=run}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l77 lab=nbias}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l79 lab=vss}
T {about 0.1 uA: open run stops the ring} 210 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=Mnkeep
W=0.42
L=4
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
C {devices/lab_pin.sym} 120 1830 0 1 {name=l80 lab=run}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l81 lab=run_n}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l83 lab=vss}
T {holds a stopped run low} 210 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=Mprun1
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
C {devices/lab_pin.sym} 120 2030 0 1 {name=l84 lab=run_n}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l85 lab=run}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l86 lab=vreg}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l87 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 100 2140 0 0 {name=Mnrun1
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
C {devices/lab_pin.sym} 120 2110 0 1 {name=l88 lab=run_n}
C {devices/lab_pin.sym} 80 2140 0 0 {name=l89 lab=run}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 120 2140 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1720 0 0 {name=Mprun2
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
C {devices/lab_pin.sym} 620 1750 0 1 {name=l92 lab=run_buf}
C {devices/lab_pin.sym} 580 1720 0 0 {name=l93 lab=run_n}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l94 lab=vreg}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l95 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 600 1860 0 0 {name=Mnrun2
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
C {devices/lab_pin.sym} 620 1830 0 1 {name=l96 lab=run_buf}
C {devices/lab_pin.sym} 580 1860 0 0 {name=l97 lab=run_n}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 1860 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=Mprun3
W=0.5
L=20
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
C {devices/lab_pin.sym} 620 2030 0 1 {name=l100 lab=run_late_n}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l101 lab=run_buf}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l102 lab=vreg}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l103 lab=vreg}
T {slow pair: osc falls first} 710 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2140 0 0 {name=Mnrun3
W=0.5
L=20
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
C {devices/lab_pin.sym} 620 2110 0 1 {name=l104 lab=run_late_n}
C {devices/lab_pin.sym} 580 2140 0 0 {name=l105 lab=run_buf}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 620 2140 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1720 0 0 {name=Mprun4
W=0.5
L=20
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
C {devices/lab_pin.sym} 1120 1750 0 1 {name=l108 lab=run_late}
C {devices/lab_pin.sym} 1080 1720 0 0 {name=l109 lab=run_late_n}
C {devices/lab_pin.sym} 1120 1690 0 1 {name=l110 lab=vreg}
C {devices/lab_pin.sym} 1120 1720 0 1 {name=l111 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1860 0 0 {name=Mnrun4
W=0.5
L=20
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
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l112 lab=run_late}
C {devices/lab_pin.sym} 1080 1860 0 0 {name=l113 lab=run_late_n}
C {devices/lab_pin.sym} 1120 1890 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1120 1860 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=Mnstop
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
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l116 lab=nbias}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l117 lab=run_n}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l119 lab=vss}
T {long L: low off leakage} 1210 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2140 0 0 {name=Mphold3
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
C {devices/lab_pin.sym} 1120 2170 0 1 {name=l120 lab=osc}
C {devices/lab_pin.sym} 1080 2140 0 0 {name=l121 lab=run_buf}
C {devices/lab_pin.sym} 1120 2110 0 1 {name=l122 lab=ptop3}
C {devices/lab_pin.sym} 1120 2140 0 1 {name=l123 lab=vreg}
T {every node rests high} 1210 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1720 0 0 {name=Mphold1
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
C {devices/lab_pin.sym} 1620 1750 0 1 {name=l124 lab=ring1}
C {devices/lab_pin.sym} 1580 1720 0 0 {name=l125 lab=run_late}
C {devices/lab_pin.sym} 1620 1690 0 1 {name=l126 lab=ptop1}
C {devices/lab_pin.sym} 1620 1720 0 1 {name=l127 lab=vreg}
T {released late, so the start is one-sided} 1710 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1860 0 0 {name=Mphold2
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
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l128 lab=ring2}
C {devices/lab_pin.sym} 1580 1860 0 0 {name=l129 lab=run_late}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l130 lab=ptop2}
C {devices/lab_pin.sym} 1620 1860 0 1 {name=l131 lab=vreg}
T {Dummy load on ring1} 0 2260 0 0 0.35 0.35 {}
L 4 0 2300 1100 2300 {}
T {Copies of the ring_buffer input trigger, so that every ring node carries the same load.} 0 2310 0 0 0.2 0.2 {}
T {Resize them with the buffer.} 0 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2420 0 0 {name=Mpin11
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
C {devices/lab_pin.sym} 120 2450 0 1 {name=l132 lab=dpup1}
C {devices/lab_pin.sym} 80 2420 0 0 {name=l133 lab=ring1}
C {devices/lab_pin.sym} 120 2390 0 1 {name=l134 lab=vreg}
C {devices/lab_pin.sym} 120 2420 0 1 {name=l135 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 100 2560 0 0 {name=Mpin21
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
C {devices/lab_pin.sym} 120 2590 0 1 {name=l136 lab=dummy1}
C {devices/lab_pin.sym} 80 2560 0 0 {name=l137 lab=ring1}
C {devices/lab_pin.sym} 120 2530 0 1 {name=l138 lab=dpup1}
C {devices/lab_pin.sym} 120 2560 0 1 {name=l139 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 100 2700 0 0 {name=Mnin21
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
C {devices/lab_pin.sym} 120 2670 0 1 {name=l140 lab=dummy1}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l141 lab=ring1}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l142 lab=dpdn1}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 2840 0 0 {name=Mnin11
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
C {devices/lab_pin.sym} 120 2810 0 1 {name=l144 lab=dpdn1}
C {devices/lab_pin.sym} 80 2840 0 0 {name=l145 lab=ring1}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 120 2840 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2420 0 0 {name=Mpfb1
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
C {devices/lab_pin.sym} 620 2450 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 580 2420 0 0 {name=l149 lab=dummy1}
C {devices/lab_pin.sym} 620 2390 0 1 {name=l150 lab=dpup1}
C {devices/lab_pin.sym} 620 2420 0 1 {name=l151 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 600 2560 0 0 {name=Mnfb1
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
C {devices/lab_pin.sym} 620 2530 0 1 {name=l152 lab=vreg}
C {devices/lab_pin.sym} 580 2560 0 0 {name=l153 lab=dummy1}
C {devices/lab_pin.sym} 620 2590 0 1 {name=l154 lab=dpdn1}
C {devices/lab_pin.sym} 620 2560 0 1 {name=l155 lab=vss}
T {Dummy load on ring2} 0 2960 0 0 0.35 0.35 {}
L 4 0 3000 1100 3000 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3080 0 0 {name=Mpin12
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
C {devices/lab_pin.sym} 120 3110 0 1 {name=l156 lab=dpup2}
C {devices/lab_pin.sym} 80 3080 0 0 {name=l157 lab=ring2}
C {devices/lab_pin.sym} 120 3050 0 1 {name=l158 lab=vreg}
C {devices/lab_pin.sym} 120 3080 0 1 {name=l159 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 100 3220 0 0 {name=Mpin22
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
C {devices/lab_pin.sym} 120 3250 0 1 {name=l160 lab=dummy2}
C {devices/lab_pin.sym} 80 3220 0 0 {name=l161 lab=ring2}
C {devices/lab_pin.sym} 120 3190 0 1 {name=l162 lab=dpup2}
C {devices/lab_pin.sym} 120 3220 0 1 {name=l163 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 100 3360 0 0 {name=Mnin22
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
C {devices/lab_pin.sym} 120 3330 0 1 {name=l164 lab=dummy2}
C {devices/lab_pin.sym} 80 3360 0 0 {name=l165 lab=ring2}
C {devices/lab_pin.sym} 120 3390 0 1 {name=l166 lab=dpdn2}
C {devices/lab_pin.sym} 120 3360 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 3500 0 0 {name=Mnin12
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
C {devices/lab_pin.sym} 120 3470 0 1 {name=l168 lab=dpdn2}
C {devices/lab_pin.sym} 80 3500 0 0 {name=l169 lab=ring2}
C {devices/lab_pin.sym} 120 3530 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 120 3500 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3080 0 0 {name=Mpfb2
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
C {devices/lab_pin.sym} 620 3110 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 580 3080 0 0 {name=l173 lab=dummy2}
C {devices/lab_pin.sym} 620 3050 0 1 {name=l174 lab=dpup2}
C {devices/lab_pin.sym} 620 3080 0 1 {name=l175 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 600 3220 0 0 {name=Mnfb2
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
C {devices/lab_pin.sym} 620 3190 0 1 {name=l176 lab=vreg}
C {devices/lab_pin.sym} 580 3220 0 0 {name=l177 lab=dummy2}
C {devices/lab_pin.sym} 620 3250 0 1 {name=l178 lab=dpdn2}
C {devices/lab_pin.sym} 620 3220 0 1 {name=l179 lab=vss}
