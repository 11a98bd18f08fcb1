v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Cascoded beta multiplier with start-up} 0 -900 0 0 0.5 0.5 {}
T {1 uA a core branch, set by RB and the 4:1 ratio of MN2 to MN1} 0 -850 0 0 0.3 0.3 {}
T {mirror units 4/8: long L for matching} 60 -680 0 0 0.25 0.25 {}
T {outputs 2 uA, two repeated units each} 700 -680 0 0 0.25 0.25 {}
T {W/L 5x below MP1: VSD margin for MP1} 1340 -700 0 0 0.25 0.25 {}
T {five weak units in series, under 0.45 uA after start} 1560 -680 0 0 0.25 0.25 {}
T {cascodes at the mirror's current density} 60 -520 0 0 0.25 0.25 {}
T {W/L 16x below MN1: cascode margin} 430 -360 0 0 0.25 0.25 {}
T {units 8/4: pair area for matching} 60 -80 0 0 0.25 0.25 {}
T {MS2 at 4x the W/L of MN1 holds ns near vss after start} 1560 -80 0 0 0.25 0.25 {}
T {start-up pulls pg and vbp low until MS2 sees current} 1560 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -600 0 0 {name=MP1
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 lab=pc1}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=MP2
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l7 lab=pc2}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -600 0 0 {name=MP3
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l11 lab=pc3}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -600 0 0 {name=MPO1A
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l15 lab=po1}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=MPO1B
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l19 lab=po1}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=MPO2A
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l23 lab=po2}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=MPO2B
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l27 lab=po2}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -600 0 0 {name=MPO3A
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l31 lab=po3}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MPO3B
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l35 lab=po3}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MPB
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MS1A
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l43 lab=ns1}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -600 0 0 {name=MS1B
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l45 lab=ns1}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l47 lab=ns2}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MS1C
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l49 lab=ns2}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l51 lab=ns3}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -600 0 0 {name=MS1D
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l53 lab=ns3}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l55 lab=ns4}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -600 0 0 {name=MS1E
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l57 lab=ns4}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l59 lab=ns}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -450 0 0 {name=MPC1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l61 lab=pc1}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l63 lab=nd1}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -450 0 0 {name=MPC2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l65 lab=pc2}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l67 lab=pg}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -450 0 0 {name=MPC3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l69 lab=pc3}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l71 lab=vbn}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -450 0 0 {name=MPOC1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l73 lab=po1}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l75 lab=istack1}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -450 0 0 {name=MPOC2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l77 lab=po2}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l79 lab=istack2}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -450 0 0 {name=MPOC3
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l81 lab=po3}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l83 lab=iota}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -300 0 0 {name=MNC1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l85 lab=nd1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l87 lab=nc1}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=MNC2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l89 lab=pg}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l91 lab=nc2}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -300 0 0 {name=MNB
L=16
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MNC3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l99 lab=nc3}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -150 0 0 {name=MN1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l101 lab=nc1}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l102 lab=nd1}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=MN2A
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l105 lab=nc2}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l106 lab=nd1}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l107 lab=nr}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -150 0 0 {name=MN2B
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l109 lab=nc2}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l110 lab=nd1}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l111 lab=nr}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=MN2C
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l113 lab=nc2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l114 lab=nd1}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l115 lab=nr}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 -150 0 0 {name=MN2D
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l117 lab=nc2}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l118 lab=nd1}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l119 lab=nr}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -150 0 0 {name=RB
L=57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l121 lab=nr}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -150 0 0 {name=MN3
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l124 lab=nc3}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l125 lab=nd1}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -150 0 0 {name=MS2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l128 lab=ns}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l129 lab=nd1}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 -150 0 0 {name=MS3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -180 0 1 {name=l132 lab=pg}
C {devices/lab_pin.sym} 1730 -150 0 0 {name=l133 lab=ns}
C {devices/lab_pin.sym} 1770 -120 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1770 -150 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -150 0 0 {name=MS4
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l136 lab=vbp}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l137 lab=ns}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l139 lab=vss}
C {devices/iopin.sym} 2200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 2200 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 2200 -340 0 0 {name=p3 lab=istack1}
C {devices/iopin.sym} 2200 -310 0 0 {name=p4 lab=istack2}
C {devices/iopin.sym} 2200 -280 0 0 {name=p5 lab=iota}
