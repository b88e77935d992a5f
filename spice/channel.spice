* ============================================================================
* channel.spice  Analog part of one column ADC channel
* ============================================================================
*
* The logic (column_ctrl and decimator) sits outside this cell. It drives
* RST, RSTB, FORCE and TSEL from CLK and reads the decision D.

.include spice/integrator1.spice
.include spice/integrator2.spice

.subckt channel COL TBUS VREFH VREFL VCMI VCMO IBIAS CLK
+ RST RSTB FORCE TSEL D DB VDD VSS

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
xbias      IBIAS IB1 IB2 VDD VSS bias
xclock     CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS clockgen

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
xint1      COL TBUS TSEL VREFH VREFL VCMI VCMO V1 SUM1 SUM1
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB1 VDD VSS integrator1
xint2      V1 VREFH VREFL VCMI VCMO V2 SUM2 SUM2
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB2 VDD VSS integrator2
xcomp      V2 VCMO PH1 FORCE D DB VDD VSS comparator

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
* Phases and the decision run the length of both integrators, about 150 um
* of metal1 at 0.2 fF/um.
cw_ph1     PH1   VSS 30f
cw_ph1d    PH1D  VSS 30f
cw_ph2     PH2   VSS 30f
cw_ph2d    PH2D  VSS 30f
cw_d       D     VSS 30f
cw_db      DB    VSS 30f
cw_rst     RST   VSS 30f
cw_rstb    RSTB  VSS 30f
cw_v1      V1    VSS 15f
cw_v2      V2    VSS 10f
cw_ib1     IB1   VSS 10f
cw_ib2     IB2   VSS 10f

.ends channel
