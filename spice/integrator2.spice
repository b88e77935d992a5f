* ============================================================================
* integrator2.spice  Second switched-capacitor integrator with its DAC
* ============================================================================
*
* Cs2, Cd2 and Ci2 are 4, 1 and 8 units of one 25 fF MIM (3.39 um square),
* so a2 = Cs2 / Ci2 = 1/2 and Cd2 / Ci2 = 1/8 hold at every capacitor
* corner. With a1 = 1/5 the feedback coefficient of the loop is
* c = 2 Cd2 / (a1 Cs2) = 5/2.
*
* INN and SUM are joined one level up, as in integrator1, so that the
* stability bench breaks the loop at the same place in both integrators. No
* wire estimates are kept here, since the drawn block is extracted with its
* own.

.subckt integrator2 IN VREFH VREFL VCMI VCMO OUT INN SUM
+ PH1 PH1D PH2 PH2D D DB RST RSTB IB VDD VSS

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xota       VCMI INN OUT IB VDD VSS ota

* ----------------------------------------------------------------------------
* Sampling capacitor Cs2, 4 units
* ----------------------------------------------------------------------------
xcs2a      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2b      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2c      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2d      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* Cs2 leaves v1 during reset to lighten OTA1 in its least stable loop.
xs1a       IN   HALF RSTB VDD VSS tgate
xs1b       HALF BOT  PH1D VDD VSS tgate
xs4        BOT  VCMO PH2D VDD VSS tgate

* top plates of Cs2 and Cd2
xs2        TOP VCMI PH1 VDD VSS tgate
xs3        TOP SUM  PH2 VDD VSS tgate

* ----------------------------------------------------------------------------
* Feedback capacitor Cd2, 1 unit
* ----------------------------------------------------------------------------
* The bottom plate goes from VREFL in ph1 to VREFH in ph2 for d = +1 and the
* other way for d = -1, which moves v2 by -d Cd2 (VREFH - VREFL) / Ci2.
xcd2       TOP BOTD sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xsd1       BOTD EARLY PH1D VDD VSS tgate
xsd2       BOTD LATE  PH2D VDD VSS tgate
xsa1       EARLY VREFL D  VDD VSS tgate
xsa2       EARLY VREFH DB VDD VSS tgate
xsb1       LATE  VREFH D  VDD VSS tgate
xsb2       LATE  VREFL DB VDD VSS tgate

* ----------------------------------------------------------------------------
* Integrating capacitor Ci2, 8 units
* ----------------------------------------------------------------------------
xci2a      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2b      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2c      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2d      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2e      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2f      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2g      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xci2h      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

xs7        PLATE OUT  RSTB VDD VSS tgate
xs8        PLATE VCMO RST  VDD VSS tgate
xs9        OUT   SUM  RST  VDD VSS tgate

.ends integrator2
