v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass.sch  Pass device, divider and load} 0 0 0 0 0.5 0.5 {}
T {Pass device, compensation and load} 0 220 0 0 0.35 0.35 {}
T {gate to vdd: gate-probe crossing near
0.4 MHz, gate follows vdd steps} 320 380 0 0 0.2 0.2 {}
T {20/1: gate stays near 1.3 V
at 33 uA, ss, 2.7 V} 760 470 0 0 0.2 0.2 {}
T {cascode compensation into the
fold node: main UGF near 0.15 MHz} 420 670 0 0 0.2 0.2 {}
T {ring charge pulses
dip under 1 percent} 1010 670 0 0 0.2 0.2 {}
T {stacked over CL: channel
swap dip under 1.5 percent} 1010 870 0 0 0.2 0.2 {}
T {Feedback divider} 1200 220 0 0 0.35 0.35 {}
T {nine equal wide units:
2/3 tap by matching, 8 uA} 1430 670 0 0 0.2 0.2 {}
T {phase lead across
the upper resistors} 1910 670 0 0 0.2 0.2 {}
T {Wire loads} 0 1650 0 0 0.35 0.35 {}
T {Cw_ capacitors are wire estimates} 0 1700 0 0 0.2 0.2 {}
T {gate 60 um and fb 100 um of
metal2 at 38 aF/um fringe, vreg
150 um of 3 um metal3 to CL and R1} 1160 1700 0 0 0.2 0.2 {}
L 4 0 60 2200 60 {}
L 4 0 260 1150 260 {}
L 4 1200 260 2200 260 {}
L 4 0 1690 1600 1690 {}
N 200 320 650 320 {}
N 200 320 200 370 {}
N 200 430 200 480 {}
N 650 320 650 450 {}
N 100 480 200 480 {}
N 200 480 610 480 {}
N 650 510 650 600 {}
N 300 600 650 600 {}
N 650 600 900 600 {}
N 900 600 1300 600 {}
N 300 600 300 650 {}
N 300 710 300 760 {}
N 900 600 900 650 {}
N 900 710 900 760 {}
N 1240 680 1280 680 {}
N 1240 680 1240 780 {}
N 1300 710 1300 730 {}
N 1300 730 1300 750 {}
N 1240 780 1280 780 {}
N 1240 780 1240 880 {}
N 1300 810 1300 830 {}
N 1300 830 1300 850 {}
N 1240 880 1280 880 {}
N 1240 880 1240 980 {}
N 1300 910 1300 930 {}
N 1300 930 1300 950 {}
N 1240 980 1280 980 {}
N 1240 980 1240 1080 {}
N 1300 1010 1300 1030 {}
N 1300 1030 1300 1050 {}
N 1240 1080 1280 1080 {}
N 1240 1080 1240 1180 {}
N 1300 1110 1300 1130 {}
N 1300 1130 1300 1150 {}
N 1240 1180 1280 1180 {}
N 1240 1180 1240 1280 {}
N 1300 1210 1300 1230 {}
N 1300 1230 1300 1250 {}
N 1240 1280 1280 1280 {}
N 1240 1280 1240 1380 {}
N 1300 1310 1300 1330 {}
N 1300 1330 1300 1350 {}
N 1240 1380 1280 1380 {}
N 1240 1380 1240 1480 {}
N 1300 1410 1300 1430 {}
N 1300 1430 1300 1450 {}
N 1240 1480 1280 1480 {}
N 1240 1480 1240 1560 {}
N 1300 600 1300 650 {}
N 1300 1510 1300 1560 {}
N 1240 1560 1300 1560 {}
N 1300 600 1800 600 {}
N 1800 600 1800 650 {}
N 1800 710 1800 930 {}
N 1300 930 1800 930 {}
N 1800 930 1900 930 {}
N 100 1800 100 1770 {}
N 250 1800 250 1770 {}
N 100 1860 250 1860 {}
N 400 1800 400 1770 {}
N 250 1860 400 1860 {}
N 550 1800 550 1770 {}
N 400 1860 550 1860 {}
N 700 1800 700 1770 {}
N 550 1860 700 1860 {}
N 850 1800 850 1770 {}
N 700 1860 850 1860 {}
N 1000 1800 1000 1770 {}
N 850 1860 1000 1860 {}
N 1150 1800 1150 1770 {}
N 1000 1860 1150 1860 {}
N 1300 1800 1300 1770 {}
N 1150 1860 1300 1860 {}
N 1450 1800 1450 1770 {}
N 1300 1860 1450 1860 {}
C {devices/iopin.sym} 40 130 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 360 130 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} 520 130 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} 680 130 0 0 {name=p5 lab=fb}
C {devices/iopin.sym} 840 130 0 0 {name=p6 lab=comp}
C {devices/lab_pin.sym} 200 320 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 630 480 0 0 {name=MP
W=10
L=1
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
C {devices/lab_pin.sym} 650 480 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 100 480 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 650 600 0 1 {name=l4 lab=vreg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 680 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 300 760 0 1 {name=l5 lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 680 0 0 {name=CL model=cap_mim_m3_1 W=30 L=30 MF=13 spiceprefix=X}
C {devices/lab_pin.sym} 900 760 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 900 880 0 0 {name=CL2 model=cap_mim_m3_2 W=30 L=30 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 900 850 0 1 {name=l27 lab=vreg}
C {devices/lab_pin.sym} 900 910 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 680 0 0 {name=R1
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l7 lab=r1}
C {sky130_fd_pr/res_high_po.sym} 1300 780 0 0 {name=R2
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l8 lab=r2}
C {sky130_fd_pr/res_high_po.sym} 1300 880 0 0 {name=R3
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 980 0 0 {name=R4
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l9 lab=r4}
C {sky130_fd_pr/res_high_po.sym} 1300 1080 0 0 {name=R5
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l10 lab=r5}
C {sky130_fd_pr/res_high_po.sym} 1300 1180 0 0 {name=R6
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l11 lab=r6}
C {sky130_fd_pr/res_high_po.sym} 1300 1280 0 0 {name=R7
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l12 lab=r7}
C {sky130_fd_pr/res_high_po.sym} 1300 1380 0 0 {name=R8
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l13 lab=r8}
C {sky130_fd_pr/res_high_po.sym} 1300 1480 0 0 {name=R9
W=1.41
L=104
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 680 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1900 930 0 1 {name=l15 lab=fb}
C {devices/capa.sym} 100 1830 0 0 {name=Cw_r1
m=1
value=1f}
C {devices/lab_pin.sym} 100 1770 0 1 {name=l16 lab=r1}
C {devices/capa.sym} 250 1830 0 0 {name=Cw_r2
m=1
value=1f}
C {devices/lab_pin.sym} 250 1770 0 1 {name=l17 lab=r2}
C {devices/capa.sym} 400 1830 0 0 {name=Cw_r4
m=1
value=1f}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l18 lab=r4}
C {devices/capa.sym} 550 1830 0 0 {name=Cw_r5
m=1
value=1f}
C {devices/lab_pin.sym} 550 1770 0 1 {name=l19 lab=r5}
C {devices/capa.sym} 700 1830 0 0 {name=Cw_r6
m=1
value=1f}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l20 lab=r6}
C {devices/capa.sym} 850 1830 0 0 {name=Cw_r7
m=1
value=1f}
C {devices/lab_pin.sym} 850 1770 0 1 {name=l21 lab=r7}
C {devices/capa.sym} 1000 1830 0 0 {name=Cw_r8
m=1
value=1f}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l22 lab=r8}
C {devices/lab_pin.sym} 100 1860 0 0 {name=l23 lab=vss}
C {devices/capa.sym} 1150 1830 0 0 {name=Cw_gate
m=1
value=5f}
C {devices/lab_pin.sym} 1150 1770 0 1 {name=l24 lab=gate}
C {devices/capa.sym} 1300 1830 0 0 {name=Cw_fb
m=1
value=8f}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l25 lab=fb}
C {devices/capa.sym} 1450 1830 0 0 {name=Cw_vreg
m=1
value=18f}
C {devices/lab_pin.sym} 1450 1770 0 1 {name=l26 lab=vreg}
