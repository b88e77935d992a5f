v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* ota.sch  Two-stage Miller OTA with PMOS input pair
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -640 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=VSS}
T {Bias and tail} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=M0
L=3
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -480 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -420 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 80 -450 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 120 -450 0 1 {name=l4 lab=VDD}
T {unit of the PMOS mirror, 5 uA. L = 3 um for output resistance and matching} 170 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M5
L=3
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -480 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 -420 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 580 -450 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 620 -450 0 1 {name=l8 lab=VDD}
T {two units, 10 uA tail. lvt leaves it 0.37 V above Vdsat at ss} 670 -425 0 0 0.2 0.2 {}
T {Input pair and loads} 0 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=M1
L=1.25
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -280 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 120 -220 0 1 {name=l10 lab=D1}
C {lab_pin.sym} 80 -250 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 120 -250 0 1 {name=l12 lab=VDD}
T {n-well on VDD lifts |Vth| so the drains stay in saturation at ff} 170 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M2
L=1.25
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 620 -220 0 1 {name=l14 lab=X}
C {lab_pin.sym} 580 -250 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 620 -250 0 1 {name=l16 lab=VDD}
T {L = 1.25 um for first-stage gain. W sets gm/Id near 17 at ss} 670 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=M3
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 120 -70 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 80 -100 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 120 -100 0 1 {name=l20 lab=VSS}
T {lvt, near weak inversion. D1 stays at 0.57 V at ff, so the pair keeps 0.12 V above Vdsat} 170 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M4
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=X}
C {lab_pin.sym} 620 -70 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=D1}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VSS}
T {matches M3. L = 1 um keeps the mirror pole and the X node fast} 670 -75 0 0 0.2 0.2 {}
T {Output stage} 1400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -450 0 0 {name=M7
L=3
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -480 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1520 -420 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 1480 -450 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 1520 -450 0 1 {name=l28 lab=VDD}
T {four units, 20 uA. Vdsat of 0.13 V at ss keeps the gain at 1.30 V out} 1570 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M6
L=1
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1520 -70 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1480 -100 0 0 {name=l31 lab=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l32 lab=VSS}
T {four times M4 at four times its current, so no systematic offset} 1570 -75 0 0 0.2 0.2 {}
T {Compensation} 900 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RZ
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -280 0 1 {name=l33 lab=X}
C {lab_pin.sym} 1000 -220 0 1 {name=l34 lab=CZ}
C {lab_pin.sym} 980 -250 0 0 {name=l35 lab=VSS}
T {about 13 kOhm. The zero near 60 MHz recovers the phase lost to the reset load} 1070 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CC model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l36 lab=CZ}
C {lab_pin.sym} 1000 -70 0 1 {name=l37 lab=OUT}
T {about 270 fF, 37 V/us from the 10 uA tail. Bottom plate on OUT, which is driven} 1070 -75 0 0 0.2 0.2 {}
T {Estimated wiring} 2000 -560 0 0 0.3 0.3 {}
C {capa.sym} 2000 -450 0 0 {name=CWX m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2000 -480 0 1 {name=l38 lab=X}
C {lab_pin.sym} 2000 -420 0 1 {name=l39 lab=VSS}
C {capa.sym} 2200 -450 0 0 {name=CWTAIL m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2200 -480 0 1 {name=l40 lab=TAIL}
C {lab_pin.sym} 2200 -420 0 1 {name=l41 lab=VSS}
C {capa.sym} 2000 -250 0 0 {name=CWD1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2000 -280 0 1 {name=l42 lab=D1}
C {lab_pin.sym} 2000 -220 0 1 {name=l43 lab=VSS}
C {capa.sym} 2200 -250 0 0 {name=CWCZ m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2200 -280 0 1 {name=l44 lab=CZ}
C {lab_pin.sym} 2200 -220 0 1 {name=l45 lab=VSS}
T {Drawn lengths of X, TAIL, D1 and CZ at about 0.2 fF/um, dropped from the LVS netlist} 2000 -150 0 0 0.2 0.2 {}
