* ============================================================================
* channel.spice  Analog part of one column ADC channel
* ============================================================================
*
* The logic (column_ctrl and decimator) sits outside this cell, on its own
* supply. It drives RST, RSTB, FORCE and TSEL from CLK, reads the decision
* D and clocks its accumulators on PH2.

.include spice/integrator1.spice
.include spice/integrator2.spice

.subckt channel COL TBUS VREFH VREFL VCMI VCMO IBIAS CLK
+ RST RSTB FORCE TSEL D PH2 VDDA VSSA

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------
xbias      IBIAS IB1 IB2 VDDA VSSA bias
xclock     CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDDA VSSA clockgen

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
xint1      COL TBUS TSEL VREFH VREFL VCMI VCMO V1 SUM1 SUM1
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB1 VDDA VSSA integrator1
xint2      V1 VREFH VREFL VCMI VCMO V2 SUM2 SUM2
+          PH1 PH1D PH2 PH2D D DB RST RSTB IB2 VDDA VSSA integrator2
xcomp      V2 VCMO PH1 FORCE D DB VDDA VSSA comparator

.ends channel
