v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* clockgen.sch  Non-overlapping two-phase clock generator
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -900 0 0 {name=p1 lab=CLK}
C {opin.sym} -300 -870 0 0 {name=p2 lab=PH1}
C {opin.sym} -300 -840 0 0 {name=p3 lab=PH1B}
C {opin.sym} -300 -810 0 0 {name=p4 lab=PH1D}
C {opin.sym} -300 -780 0 0 {name=p5 lab=PH1DB}
C {opin.sym} -300 -750 0 0 {name=p6 lab=PH2}
C {opin.sym} -300 -720 0 0 {name=p7 lab=PH2B}
C {opin.sym} -300 -690 0 0 {name=p8 lab=PH2D}
C {opin.sym} -300 -660 0 0 {name=p9 lab=PH2DB}
C {iopin.sym} -300 -630 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -600 0 0 {name=p11 lab=VSS}
T {Clock input} 0 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -450 0 0 {name=M1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 -480 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 100 -420 0 1 {name=l13 lab=CLK_B}
C {lab_pin.sym} 60 -450 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 100 -450 0 1 {name=l15 lab=VDD}
T {minimum size, one gate load on CLK} 150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=M1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 -330 0 1 {name=l16 lab=CLK_B}
C {lab_pin.sym} 100 -270 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 60 -300 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 100 -300 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -450 0 0 {name=M2P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 -480 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 400 -420 0 1 {name=l21 lab=CLK_BUF}
C {lab_pin.sym} 360 -450 0 0 {name=l22 lab=CLK_B}
C {lab_pin.sym} 400 -450 0 1 {name=l23 lab=VDD}
T {minimum size, matches the phase 1 path} 450 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=M2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 -330 0 1 {name=l24 lab=CLK_BUF}
C {lab_pin.sym} 400 -270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 360 -300 0 0 {name=l26 lab=CLK_B}
C {lab_pin.sym} 400 -300 0 1 {name=l27 lab=VSS}
T {Each phase starts only after the other phase's PHD output has fallen and passed two long-L inverters, which set the non-overlap gap.} 700 -1060 0 0 0.2 0.2 {}
T {Phase 1} 700 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 0 {name=M101PB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -330 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 800 -270 0 1 {name=l29 lab=GATE1_stack}
C {lab_pin.sym} 760 -300 0 0 {name=l30 lab=CLK_B}
C {lab_pin.sym} 800 -300 0 1 {name=l31 lab=VDD}
T {PMOS 4x for the two-high stack} 850 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -150 0 0 {name=M101PA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -180 0 1 {name=l32 lab=GATE1_stack}
C {lab_pin.sym} 800 -120 0 1 {name=l33 lab=GATE1}
C {lab_pin.sym} 760 -150 0 0 {name=l34 lab=GAP2_B}
C {lab_pin.sym} 800 -150 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M101NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 1 {name=l36 lab=GATE1}
C {lab_pin.sym} 1000 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l38 lab=GAP2_B}
C {lab_pin.sym} 1000 0 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M101NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l40 lab=GATE1}
C {lab_pin.sym} 800 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l42 lab=CLK_B}
C {lab_pin.sym} 800 0 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -150 0 0 {name=M102P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 -180 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1200 -120 0 1 {name=l45 lab=PH1_PRE}
C {lab_pin.sym} 1160 -150 0 0 {name=l46 lab=GATE1}
C {lab_pin.sym} 1200 -150 0 1 {name=l47 lab=VDD}
T {minimum size} 1250 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=M102N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 1 {name=l48 lab=PH1_PRE}
C {lab_pin.sym} 1200 30 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l50 lab=GATE1}
C {lab_pin.sym} 1200 0 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -150 0 0 {name=M103P
L=0.15
W=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 -180 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1500 -120 0 1 {name=l53 lab=PH1}
C {lab_pin.sym} 1460 -150 0 0 {name=l54 lab=PH1_PRE}
C {lab_pin.sym} 1500 -150 0 1 {name=l55 lab=VDD}
T {3 and 6 um in four fingers drive a 450 um phase line (90 fF), six switches and the comparator} 1550 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M103N
L=0.15
W=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 -30 0 1 {name=l56 lab=PH1}
C {lab_pin.sym} 1500 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l58 lab=PH1_PRE}
C {lab_pin.sym} 1500 0 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -150 0 0 {name=M104P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -180 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1800 -120 0 1 {name=l61 lab=PH1B}
C {lab_pin.sym} 1760 -150 0 0 {name=l62 lab=PH1}
C {lab_pin.sym} 1800 -150 0 1 {name=l63 lab=VDD}
T {minimum size, light load} 1850 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=M104N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 1 {name=l64 lab=PH1B}
C {lab_pin.sym} 1800 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l66 lab=PH1}
C {lab_pin.sym} 1800 0 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -150 0 0 {name=M105P
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -180 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2100 -120 0 1 {name=l69 lab=DELAY1_A}
C {lab_pin.sym} 2060 -150 0 0 {name=l70 lab=PH1}
C {lab_pin.sym} 2100 -150 0 1 {name=l71 lab=VDD}
T {L 1 um sets 0.9 ns from PH to PHD at ff} 2150 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M105N
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 1 {name=l72 lab=DELAY1_A}
C {lab_pin.sym} 2100 30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l74 lab=PH1}
C {lab_pin.sym} 2100 0 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -150 0 0 {name=M106P
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2400 -180 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2400 -120 0 1 {name=l77 lab=DELAY1_B}
C {lab_pin.sym} 2360 -150 0 0 {name=l78 lab=DELAY1_A}
C {lab_pin.sym} 2400 -150 0 1 {name=l79 lab=VDD}
T {L 1 um, as above} 2450 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=M106N
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2400 -30 0 1 {name=l80 lab=DELAY1_B}
C {lab_pin.sym} 2400 30 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2360 0 0 0 {name=l82 lab=DELAY1_A}
C {lab_pin.sym} 2400 0 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -150 0 0 {name=M107P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 -180 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2700 -120 0 1 {name=l85 lab=PH1D_PRE}
C {lab_pin.sym} 2660 -150 0 0 {name=l86 lab=DELAY1_B}
C {lab_pin.sym} 2700 -150 0 1 {name=l87 lab=VDD}
T {minimum size} 2750 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 0 0 0 {name=M107N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 -30 0 1 {name=l88 lab=PH1D_PRE}
C {lab_pin.sym} 2700 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2660 0 0 0 {name=l90 lab=DELAY1_B}
C {lab_pin.sym} 2700 0 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -150 0 0 {name=M108P
L=0.15
W=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3000 -180 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 3000 -120 0 1 {name=l93 lab=PH1D}
C {lab_pin.sym} 2960 -150 0 0 {name=l94 lab=PH1D_PRE}
C {lab_pin.sym} 3000 -150 0 1 {name=l95 lab=VDD}
T {3 and 6 um in four fingers drive a 450 um phase line (90 fF) and six switches} 3050 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 0 0 0 {name=M108N
L=0.15
W=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3000 -30 0 1 {name=l96 lab=PH1D}
C {lab_pin.sym} 3000 30 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2960 0 0 0 {name=l98 lab=PH1D_PRE}
C {lab_pin.sym} 3000 0 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -150 0 0 {name=M109P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 -180 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 3300 -120 0 1 {name=l101 lab=PH1DB}
C {lab_pin.sym} 3260 -150 0 0 {name=l102 lab=PH1D}
C {lab_pin.sym} 3300 -150 0 1 {name=l103 lab=VDD}
T {minimum size, light load} 3350 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=M109N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 -30 0 1 {name=l104 lab=PH1DB}
C {lab_pin.sym} 3300 30 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3260 0 0 0 {name=l106 lab=PH1D}
C {lab_pin.sym} 3300 0 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -150 0 0 {name=M110P
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3600 -180 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 3600 -120 0 1 {name=l109 lab=GAP1_A}
C {lab_pin.sym} 3560 -150 0 0 {name=l110 lab=PH1D}
C {lab_pin.sym} 3600 -150 0 1 {name=l111 lab=VDD}
T {L 1.2 um keeps 1.4 ns of gap at ff and CLK to PH1 within 6.5 ns at ss} 3650 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 0 0 0 {name=M110N
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3600 -30 0 1 {name=l112 lab=GAP1_A}
C {lab_pin.sym} 3600 30 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 3560 0 0 0 {name=l114 lab=PH1D}
C {lab_pin.sym} 3600 0 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -150 0 0 {name=M111P
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3900 -180 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 3900 -120 0 1 {name=l117 lab=GAP1_B}
C {lab_pin.sym} 3860 -150 0 0 {name=l118 lab=GAP1_A}
C {lab_pin.sym} 3900 -150 0 1 {name=l119 lab=VDD}
T {L 1.2 um, as above} 3950 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 0 0 0 {name=M111N
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3900 -30 0 1 {name=l120 lab=GAP1_B}
C {lab_pin.sym} 3900 30 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3860 0 0 0 {name=l122 lab=GAP1_A}
C {lab_pin.sym} 3900 0 0 1 {name=l123 lab=VSS}
T {Phase 2} 700 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1100 0 0 {name=M201PB
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1070 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 800 1130 0 1 {name=l125 lab=GATE2_stack}
C {lab_pin.sym} 760 1100 0 0 {name=l126 lab=CLK_BUF}
C {lab_pin.sym} 800 1100 0 1 {name=l127 lab=VDD}
T {PMOS 4x for the two-high stack} 850 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1250 0 0 {name=M201PA
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1220 0 1 {name=l128 lab=GATE2_stack}
C {lab_pin.sym} 800 1280 0 1 {name=l129 lab=GATE2}
C {lab_pin.sym} 760 1250 0 0 {name=l130 lab=GAP1_B}
C {lab_pin.sym} 800 1250 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=M201NA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 1370 0 1 {name=l132 lab=GATE2}
C {lab_pin.sym} 1000 1430 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 960 1400 0 0 {name=l134 lab=GAP1_B}
C {lab_pin.sym} 1000 1400 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M201NB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1370 0 1 {name=l136 lab=GATE2}
C {lab_pin.sym} 800 1430 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 760 1400 0 0 {name=l138 lab=CLK_BUF}
C {lab_pin.sym} 800 1400 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1250 0 0 {name=M202P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1220 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1200 1280 0 1 {name=l141 lab=PH2_PRE}
C {lab_pin.sym} 1160 1250 0 0 {name=l142 lab=GATE2}
C {lab_pin.sym} 1200 1250 0 1 {name=l143 lab=VDD}
T {minimum size} 1250 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1400 0 0 {name=M202N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1370 0 1 {name=l144 lab=PH2_PRE}
C {lab_pin.sym} 1200 1430 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1160 1400 0 0 {name=l146 lab=GATE2}
C {lab_pin.sym} 1200 1400 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1250 0 0 {name=M203P
L=0.15
W=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 1220 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1500 1280 0 1 {name=l149 lab=PH2}
C {lab_pin.sym} 1460 1250 0 0 {name=l150 lab=PH2_PRE}
C {lab_pin.sym} 1500 1250 0 1 {name=l151 lab=VDD}
T {3 and 6 um in four fingers drive a 450 um phase line (90 fF), six switches and the comparator} 1550 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=M203N
L=0.15
W=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 1370 0 1 {name=l152 lab=PH2}
C {lab_pin.sym} 1500 1430 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1460 1400 0 0 {name=l154 lab=PH2_PRE}
C {lab_pin.sym} 1500 1400 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1250 0 0 {name=M204P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 1220 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1800 1280 0 1 {name=l157 lab=PH2B}
C {lab_pin.sym} 1760 1250 0 0 {name=l158 lab=PH2}
C {lab_pin.sym} 1800 1250 0 1 {name=l159 lab=VDD}
T {minimum size, light load} 1850 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1400 0 0 {name=M204N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 1370 0 1 {name=l160 lab=PH2B}
C {lab_pin.sym} 1800 1430 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1760 1400 0 0 {name=l162 lab=PH2}
C {lab_pin.sym} 1800 1400 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1250 0 0 {name=M205P
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 1220 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 2100 1280 0 1 {name=l165 lab=DELAY2_A}
C {lab_pin.sym} 2060 1250 0 0 {name=l166 lab=PH2}
C {lab_pin.sym} 2100 1250 0 1 {name=l167 lab=VDD}
T {L 1 um sets 0.9 ns from PH to PHD at ff} 2150 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=M205N
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 1370 0 1 {name=l168 lab=DELAY2_A}
C {lab_pin.sym} 2100 1430 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 2060 1400 0 0 {name=l170 lab=PH2}
C {lab_pin.sym} 2100 1400 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1250 0 0 {name=M206P
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2400 1220 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 2400 1280 0 1 {name=l173 lab=DELAY2_B}
C {lab_pin.sym} 2360 1250 0 0 {name=l174 lab=DELAY2_A}
C {lab_pin.sym} 2400 1250 0 1 {name=l175 lab=VDD}
T {L 1 um, as above} 2450 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1400 0 0 {name=M206N
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2400 1370 0 1 {name=l176 lab=DELAY2_B}
C {lab_pin.sym} 2400 1430 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2360 1400 0 0 {name=l178 lab=DELAY2_A}
C {lab_pin.sym} 2400 1400 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1250 0 0 {name=M207P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 1220 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 2700 1280 0 1 {name=l181 lab=PH2D_PRE}
C {lab_pin.sym} 2660 1250 0 0 {name=l182 lab=DELAY2_B}
C {lab_pin.sym} 2700 1250 0 1 {name=l183 lab=VDD}
T {minimum size} 2750 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1400 0 0 {name=M207N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 1370 0 1 {name=l184 lab=PH2D_PRE}
C {lab_pin.sym} 2700 1430 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2660 1400 0 0 {name=l186 lab=DELAY2_B}
C {lab_pin.sym} 2700 1400 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1250 0 0 {name=M208P
L=0.15
W=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3000 1220 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 3000 1280 0 1 {name=l189 lab=PH2D}
C {lab_pin.sym} 2960 1250 0 0 {name=l190 lab=PH2D_PRE}
C {lab_pin.sym} 3000 1250 0 1 {name=l191 lab=VDD}
T {3 and 6 um in four fingers drive a 450 um phase line (90 fF) and six switches} 3050 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1400 0 0 {name=M208N
L=0.15
W=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3000 1370 0 1 {name=l192 lab=PH2D}
C {lab_pin.sym} 3000 1430 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2960 1400 0 0 {name=l194 lab=PH2D_PRE}
C {lab_pin.sym} 3000 1400 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1250 0 0 {name=M209P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 1220 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 3300 1280 0 1 {name=l197 lab=PH2DB}
C {lab_pin.sym} 3260 1250 0 0 {name=l198 lab=PH2D}
C {lab_pin.sym} 3300 1250 0 1 {name=l199 lab=VDD}
T {minimum size, light load} 3350 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1400 0 0 {name=M209N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3300 1370 0 1 {name=l200 lab=PH2DB}
C {lab_pin.sym} 3300 1430 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 3260 1400 0 0 {name=l202 lab=PH2D}
C {lab_pin.sym} 3300 1400 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1250 0 0 {name=M210P
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3600 1220 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 3600 1280 0 1 {name=l205 lab=GAP2_A}
C {lab_pin.sym} 3560 1250 0 0 {name=l206 lab=PH2D}
C {lab_pin.sym} 3600 1250 0 1 {name=l207 lab=VDD}
T {L 1.2 um keeps 1.4 ns of gap at ff and CLK to PH1 within 6.5 ns at ss} 3650 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1400 0 0 {name=M210N
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3600 1370 0 1 {name=l208 lab=GAP2_A}
C {lab_pin.sym} 3600 1430 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 3560 1400 0 0 {name=l210 lab=PH2D}
C {lab_pin.sym} 3600 1400 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3880 1250 0 0 {name=M211P
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3900 1220 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 3900 1280 0 1 {name=l213 lab=GAP2_B}
C {lab_pin.sym} 3860 1250 0 0 {name=l214 lab=GAP2_A}
C {lab_pin.sym} 3900 1250 0 1 {name=l215 lab=VDD}
T {L 1.2 um, as above} 3950 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1400 0 0 {name=M211N
L=1.2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3900 1370 0 1 {name=l216 lab=GAP2_B}
C {lab_pin.sym} 3900 1430 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 3860 1400 0 0 {name=l218 lab=GAP2_A}
C {lab_pin.sym} 3900 1400 0 1 {name=l219 lab=VSS}
