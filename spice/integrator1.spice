* ============================================================================
* integrator1.spice  First switched-capacitor integrator of the modulator
* ============================================================================
*
* Cs1 and Ci1 are 2 and 10 units of one 40 fF MIM (4.32 um square), so
* a1 = Cs1 / Ci1 = 1/5 holds at every capacitor corner. The kit's MIM adds a
* corner-dependent edge (0.055 to 0.245 um) to each side, which like units
* share exactly.
*
* The OTA's inverting input (INN) and the summing node (SUM) are separate
* ports, joined one level up, so that a bench can break the loop there on
* the drawn block. No wire estimates are kept here, since the drawn block is
* extracted with its own.

.subckt integrator1 COL TBUS TSEL VREFH VREFL VCMI VCMO OUT INN SUM
+ PH1 PH1D PH2 PH2D D DB RST RSTB IB VDD VSS

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xota       VCMI INN OUT IB VDD VSS ota

* ----------------------------------------------------------------------------
* Sampling capacitor Cs1, 2 units
* ----------------------------------------------------------------------------
* 80 fF keeps kT/C within the noise budget, and Ci1 of 400 fF keeps the
* reset loop of OTA1 at the load it was compensated for.
xcs1a      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcs1b      TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* input sampling, bottom plate
xmux       COL TBUS TSEL PH1D BOT VDD VSS input_mux

* top plate to VCMI in ph1, to the summing node in ph2
xs2        TOP VCMI PH1 VDD VSS tgate
xs3        TOP SUM  PH2 VDD VSS tgate

* DAC: bottom plate to VREFH for d = +1, VREFL for d = -1
xs4        BOT REF  PH2D VDD VSS tgate
xs5        REF VREFH D   VDD VSS tgate
xs6        REF VREFL DB  VDD VSS tgate

* ----------------------------------------------------------------------------
* Integrating capacitor Ci1, 10 units
* ----------------------------------------------------------------------------
xci1a      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1b      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1c      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1d      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1e      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1f      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1g      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1h      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1i      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xci1j      SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* Reset stores VCMO - VCMI less the OTA offset on Ci1 with the OTA at unity
* gain, so the output restarts at VCMO with the offset held.
xs7        PLATE OUT  RSTB VDD VSS tgate
xs8        PLATE VCMO RST  VDD VSS tgate
xs9        OUT   SUM  RST  VDD VSS tgate

.ends integrator1
