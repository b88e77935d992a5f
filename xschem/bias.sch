v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bias.sch  Cascode current mirrors for both OTAs
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -300 -670 0 0 {name=p2 lab=IB1}
C {opin.sym} -300 -640 0 0 {name=p3 lab=IB2}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=VSS}
T {Reference branch} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -450 0 0 {name=R0A
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -480 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 100 -420 0 1 {name=l2 lab=NR1}
C {lab_pin.sym} 80 -450 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 250 -450 0 0 {name=R0B
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 -480 0 1 {name=l28 lab=NR1}
C {lab_pin.sym} 250 -420 0 1 {name=l29 lab=NR2}
C {lab_pin.sym} 230 -450 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -450 0 0 {name=R0C
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -480 0 1 {name=l31 lab=NR2}
C {lab_pin.sym} 400 -420 0 1 {name=l32 lab=NB}
C {lab_pin.sym} 380 -450 0 0 {name=l33 lab=VSS}
T {R0, about 33 kOhm in all, 0.33 V at 10 uA. Sets the cascode gate above NB} 100 -400 0 0 0.2 0.2 {}
T {three 10 um segments in series, as drawn, to fold 30 um into the 20 um column} 100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MC0
L=2
W=4
nf=2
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
C {lab_pin.sym} 120 -280 0 1 {name=l4 lab=NB}
C {lab_pin.sym} 120 -220 0 1 {name=l5 lab=NM}
C {lab_pin.sym} 80 -250 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 120 -250 0 1 {name=l7 lab=VSS}
T {two units, cascode of the reference} 170 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN0
L=2
W=4
nf=2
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
C {lab_pin.sym} 120 -130 0 1 {name=l8 lab=NM}
C {lab_pin.sym} 120 -70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 120 -100 0 1 {name=l11 lab=VSS}
T {two units, 10 uA. L = 2 um for matching and output resistance} 170 -75 0 0 0.2 0.2 {}
T {Outputs, 5 uA each} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MC1
L=2
W=2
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
C {lab_pin.sym} 620 -280 0 1 {name=l12 lab=IB1}
C {lab_pin.sym} 620 -220 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 580 -250 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=VSS}
T {one unit. IB1 stays in regulation down to about 0.4 V} 670 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN1
L=2
W=2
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
C {lab_pin.sym} 620 -130 0 1 {name=l16 lab=N1}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 -100 0 1 {name=l19 lab=VSS}
T {one unit} 670 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MC2
L=2
W=2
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
C {lab_pin.sym} 1120 -280 0 1 {name=l20 lab=IB2}
C {lab_pin.sym} 1120 -220 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 1080 -250 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 1120 -250 0 1 {name=l23 lab=VSS}
T {one unit} 1170 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN2
L=2
W=2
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
C {lab_pin.sym} 1120 -130 0 1 {name=l24 lab=N2}
C {lab_pin.sym} 1120 -70 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1120 -100 0 1 {name=l27 lab=VSS}
T {one unit} 1170 -75 0 0 0.2 0.2 {}
