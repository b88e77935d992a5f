* three fingers of one PMOS, one turned, beside a finger of another gate,
* and two shorted dummies
.subckt cell OUT IN IB VDD VSS
X0 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=3
X1 VDD IB OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=3
X2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=3
X3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=3
X4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 OUT IB sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
C0 OUT VSS 1.5e-15
.ends cell
