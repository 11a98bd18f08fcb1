v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Folded-cascode error amplifier} 0 0 0 0 0.5 0.5 {}
T {Bias} 0 220 0 0 0.35 0.35 {}
T {ibias diode, 2 uA; longest
unit for sink matching} 230 590 0 0 0.2 0.2 {}
T {wide and long: weak inversion
keeps tail vdsat low} 680 390 0 0 0.2 0.2 {}
T {1 uA into the pmos bias
diode, one unit} 680 590 0 0 0.2 0.2 {}
T {narrow and long: strong
inversion, vsg - vt tracks
the vdsat of M7 and M8} 1130 390 0 0 0.2 0.2 {}
T {half a unit for vg} 1130 590 0 0 0.2 0.2 {}
T {MB5 at 1.14 times its W with
half a unit: triode, so its drop
is a fixed share of vg's overdrive
and sets M7 and M8 vds} 1580 350 0 0 0.2 0.2 {}
T {M10 at its current density:
vcp sits one M10 vsg below vcx,
so t1 and t2 follow vcx} 1580 500 0 0 0.2 0.2 {}
T {half a unit for vcp} 1580 630 0 0 0.2 0.2 {}
T {0.6 uA for vcn} 2030 390 0 0 0.2 0.2 {}
T {narrow and long: vgs puts
M3 vds near 0.4 V at ss} 2030 590 0 0 0.2 0.2 {}
T {Output hold} 2450 220 0 0 0.35 0.35 {}
T {half of MB3: 0.5 uA} 2680 390 0 0 0.2 0.2 {}
T {narrower than M1: conducts only
once the pair has headroom} 2680 520 0 0 0.2 0.2 {}
T {long: sinks well under
MHS at every corner} 2680 690 0 0 0.2 0.2 {}
T {strong: overrides the
output until released} 3180 600 0 0 0.2 0.2 {}
T {Input pair and folded cascode} 0 900 0 0 0.35 0.35 {}
T {long, low gm for offset; 0.17 V
over vdsat at ss, 2.7 V} 410 1050 0 0 0.2 0.2 {}
T {wide: low vdsat at ff, 3.6 V} 410 1170 0 0 0.2 0.2 {}
T {wide and short: low vgs} 410 1350 0 0 0.2 0.2 {}
T {3 uA: cascodes carry 2 uA; long,
high overdrive: low gm for offset} 410 1590 0 0 0.2 0.2 {}
T {equal to M7} 1710 1050 0 0 0.2 0.2 {}
T {wide: low vdsat at ff, 3.6 V} 1710 1170 0 0 0.2 0.2 {}
T {wide and short: low vgs} 1710 1350 0 0 0.2 0.2 {}
T {equal to M3} 1710 1590 0 0 0.2 0.2 {}
T {2 uA tail, two of MB3} 1060 1050 0 0 0.2 0.2 {}
T {72 k each: halves gm so the
2 uA tail slews twice as fast} 1240 1170 0 0 0.2 0.2 {}
T {large pair in weak inversion:
offset, and tail keeps
0.29 V at ss, 2.7 V} 820 1370 0 0 0.2 0.2 {}
T {equal to M1} 1200 1290 0 0 0.2 0.2 {}
T {Wire loads} 0 1800 0 0 0.35 0.35 {}
T {Cw_ capacitors are wire estimates} 0 1850 0 0 0.2 0.2 {}
L 4 0 60 3350 60 {}
L 4 0 260 2350 260 {}
L 4 2450 260 3350 260 {}
L 4 0 940 2100 940 {}
L 4 0 1840 2400 1840 {}
N 120 570 120 520 {}
N 80 520 120 520 {}
N 80 520 80 600 {}
N 120 520 120 470 {}
N 120 630 120 680 {}
N 570 330 570 370 {}
N 570 430 570 480 {}
N 530 480 570 480 {}
N 530 480 530 400 {}
N 570 480 570 570 {}
N 570 630 570 680 {}
N 1020 330 1020 370 {}
N 1020 430 1020 480 {}
N 980 480 1020 480 {}
N 980 480 980 400 {}
N 1020 480 1020 570 {}
N 1020 630 1020 680 {}
N 1920 330 1920 370 {}
N 1920 430 1920 480 {}
N 1920 480 1920 520 {}
N 1920 520 1920 570 {}
N 1880 520 1920 520 {}
N 1880 520 1880 600 {}
N 1920 630 1920 680 {}
N 570 330 1020 330 {}
N 1020 330 1470 330 {}
N 1470 330 1470 370 {}
N 1470 430 1470 460 {}
N 1470 460 1470 490 {}
N 1430 520 1430 550 {}
N 1430 550 1470 550 {}
N 1470 550 1470 580 {}
N 1470 580 1470 610 {}
N 1470 670 1470 680 {}
N 1470 330 1920 330 {}
N 120 680 570 680 {}
N 570 680 1020 680 {}
N 1020 680 1470 680 {}
N 1470 680 1920 680 {}
N 2570 330 2570 370 {}
N 2570 430 2570 470 {}
N 2570 470 2570 510 {}
N 2570 570 2570 620 {}
N 2570 620 2570 670 {}
N 2570 620 3030 620 {}
N 2530 540 2530 620 {}
N 2530 620 2530 700 {}
N 2490 620 2530 620 {}
N 2570 730 2570 780 {}
N 2570 330 3070 330 {}
N 3070 330 3070 590 {}
N 3070 650 3070 700 {}
N 300 1000 300 1030 {}
N 300 1090 300 1120 {}
N 300 1120 300 1150 {}
N 300 1210 300 1270 {}
N 300 1270 300 1330 {}
N 300 1390 300 1490 {}
N 300 1490 300 1570 {}
N 300 1630 300 1700 {}
N 260 1060 200 1060 {}
N 200 1060 200 1270 {}
N 200 1270 300 1270 {}
N 1600 1000 1600 1030 {}
N 1600 1090 1600 1120 {}
N 1600 1120 1600 1150 {}
N 1600 1210 1600 1270 {}
N 1600 1270 1600 1330 {}
N 1600 1390 1600 1490 {}
N 1600 1490 1600 1570 {}
N 1600 1630 1600 1700 {}
N 1600 1270 1820 1270 {}
N 1600 1490 1820 1490 {}
N 950 1000 950 1030 {}
N 950 1090 950 1120 {}
N 800 1120 950 1120 {}
N 950 1120 1100 1120 {}
N 800 1120 800 1150 {}
N 1100 1120 1100 1150 {}
N 800 1210 800 1240 {}
N 800 1240 800 1270 {}
N 1100 1210 1100 1240 {}
N 1100 1240 1100 1270 {}
N 800 1330 800 1490 {}
N 300 1490 800 1490 {}
N 1100 1330 1100 1490 {}
N 1100 1490 1600 1490 {}
N 300 1000 950 1000 {}
N 950 1000 1600 1000 {}
N 300 1700 1600 1700 {}
N 100 1950 100 1920 {}
N 250 1950 250 1920 {}
N 100 2010 250 2010 {}
N 400 1950 400 1920 {}
N 250 2010 400 2010 {}
N 550 1950 550 1920 {}
N 400 2010 550 2010 {}
N 700 1950 700 1920 {}
N 550 2010 700 2010 {}
N 850 1950 850 1920 {}
N 700 2010 850 2010 {}
N 1000 1950 1000 1920 {}
N 850 2010 1000 2010 {}
N 1150 1950 1150 1920 {}
N 1000 2010 1150 2010 {}
N 1300 1950 1300 1920 {}
N 1150 2010 1300 2010 {}
N 1450 1950 1450 1920 {}
N 1300 2010 1450 2010 {}
N 1600 1950 1600 1920 {}
N 1450 2010 1600 2010 {}
N 1750 1950 1750 1920 {}
N 1600 2010 1750 2010 {}
N 1900 1950 1900 1920 {}
N 1750 2010 1900 2010 {}
N 2050 1950 2050 1920 {}
N 1900 2010 2050 2010 {}
N 2200 1950 2200 1920 {}
N 2050 2010 2200 2010 {}
N 2350 1950 2350 1920 {}
N 2200 2010 2350 2010 {}
C {devices/iopin.sym} 40 130 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 360 130 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 520 130 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 680 130 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 840 130 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 1000 130 0 0 {name=p7 lab=comp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 600 0 0 {name=MB1
W=2.5
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 120 600 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 120 470 0 1 {name=l2 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 400 0 0 {name=MB3
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 570 400 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 530 400 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 600 0 0 {name=MB2
W=2.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 570 600 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 530 600 0 0 {name=l6 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MB5
W=0.5
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l8 lab=vg}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MB4
W=1.25
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l10 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 400 0 0 {name=MB9
W=0.57
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1470 400 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l78 lab=vg}
C {devices/lab_pin.sym} 1470 460 0 1 {name=l79 lab=vcx}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 520 0 0 {name=MB8
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1470 520 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1470 580 0 1 {name=l81 lab=vcp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 640 0 0 {name=MB10
W=1.25
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1470 640 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1430 640 0 0 {name=l83 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 400 0 0 {name=MB6
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l12 lab=vbp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 600 0 0 {name=MB7
W=0.5
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l14 lab=vcn}
C {devices/lab_pin.sym} 570 330 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 120 680 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2550 400 0 0 {name=MHS
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2570 400 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2530 400 0 0 {name=l18 lab=vbp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2550 540 0 0 {name=MHR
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2570 540 0 1 {name=l19 lab=hs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2550 700 0 0 {name=MHD
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2570 700 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 2570 470 0 1 {name=l21 lab=hs}
C {devices/lab_pin.sym} 2570 620 0 1 {name=l22 lab=hold}
C {devices/lab_pin.sym} 2490 620 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 2570 780 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3050 620 0 0 {name=MH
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3070 620 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2570 330 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 3070 700 0 1 {name=l27 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 1060 0 0 {name=M7
W=18
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 1180 0 0 {name=M9
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 300 1180 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 260 1180 0 0 {name=l30 lab=vcp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 1360 0 0 {name=M5
W=12
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 300 1360 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 1360 0 0 {name=l32 lab=vcn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 1600 0 0 {name=M3
W=2.5
L=20
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 300 1600 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 300 1120 0 1 {name=l35 lab=t1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l36 lab=d1}
C {devices/lab_pin.sym} 300 1490 0 1 {name=l37 lab=f1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 1060 0 0 {name=M8
W=18
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1060 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 1180 0 0 {name=M10
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1180 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1560 1180 0 0 {name=l40 lab=vcp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1360 0 0 {name=M6
W=12
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1360 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1560 1360 0 0 {name=l42 lab=vcn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1600 0 0 {name=M4
W=2.5
L=20
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1600 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1560 1600 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 1560 1060 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1600 1120 0 1 {name=l46 lab=t2}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l48 lab=comp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 930 1060 0 0 {name=MT
W=8
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 950 1060 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 910 1060 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 950 1120 0 1 {name=l51 lab=tail}
C {sky130_fd_pr/res_high_po.sym} 800 1180 0 0 {name=RS1
W=0.69
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1180 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1100 1180 0 0 {name=RS2
W=0.69
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1180 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1300 0 0 {name=M1
W=20
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l54 lab=s1}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l55 lab=inp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1300 0 1 {name=M2
W=20
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l56 lab=s2}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l57 lab=inn}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} 1100 1240 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 300 1700 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 100 1980 0 0 {name=Cw_vbp
m=1
value=2f}
C {devices/lab_pin.sym} 100 1920 0 1 {name=l62 lab=vbp}
C {devices/capa.sym} 250 1980 0 0 {name=Cw_tail
m=1
value=2f}
C {devices/lab_pin.sym} 250 1920 0 1 {name=l63 lab=tail}
C {devices/capa.sym} 400 1980 0 0 {name=Cw_f1
m=1
value=2f}
C {devices/lab_pin.sym} 400 1920 0 1 {name=l64 lab=f1}
C {devices/capa.sym} 550 1980 0 0 {name=Cw_comp
m=1
value=2f}
C {devices/lab_pin.sym} 550 1920 0 1 {name=l65 lab=comp}
C {devices/capa.sym} 700 1980 0 0 {name=Cw_d1
m=1
value=2f}
C {devices/lab_pin.sym} 700 1920 0 1 {name=l66 lab=d1}
C {devices/capa.sym} 850 1980 0 0 {name=Cw_t1
m=1
value=2f}
C {devices/lab_pin.sym} 850 1920 0 1 {name=l67 lab=t1}
C {devices/capa.sym} 1000 1980 0 0 {name=Cw_t2
m=1
value=2f}
C {devices/lab_pin.sym} 1000 1920 0 1 {name=l68 lab=t2}
C {devices/capa.sym} 1150 1980 0 0 {name=Cw_vcp
m=1
value=2f}
C {devices/lab_pin.sym} 1150 1920 0 1 {name=l69 lab=vcp}
C {devices/capa.sym} 1300 1980 0 0 {name=Cw_vcn
m=1
value=2f}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l70 lab=vcn}
C {devices/capa.sym} 1450 1980 0 0 {name=Cw_out
m=1
value=2f}
C {devices/lab_pin.sym} 1450 1920 0 1 {name=l71 lab=out}
C {devices/capa.sym} 1600 1980 0 0 {name=Cw_hold
m=1
value=2f}
C {devices/lab_pin.sym} 1600 1920 0 1 {name=l72 lab=hold}
C {devices/capa.sym} 1750 1980 0 0 {name=Cw_hs
m=1
value=2f}
C {devices/lab_pin.sym} 1750 1920 0 1 {name=l73 lab=hs}
C {devices/capa.sym} 1900 1980 0 0 {name=Cw_s1
m=1
value=2f}
C {devices/lab_pin.sym} 1900 1920 0 1 {name=l74 lab=s1}
C {devices/capa.sym} 2050 1980 0 0 {name=Cw_s2
m=1
value=2f}
C {devices/lab_pin.sym} 2050 1920 0 1 {name=l75 lab=s2}
C {devices/lab_pin.sym} 100 2010 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 2200 1980 0 0 {name=Cw_vg
m=1
value=2f}
C {devices/lab_pin.sym} 2200 1920 0 1 {name=l84 lab=vg}
C {devices/capa.sym} 2350 1980 0 0 {name=Cw_vcx
m=1
value=2f}
C {devices/lab_pin.sym} 2350 1920 0 1 {name=l85 lab=vcx}
