* Output currents of the drawn bias mirrors under OTA load
* ============================================================================
* bias_drawn.sp  IB1 and IB2 of the extracted bias cell, diode loads
* ============================================================================
* The extracted cell renumbers its devices, so this bench reads node
* voltages where benches/bias.sp reads each device's Vds and Vdsat.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply    vdd    0      {vdd}

* 10 uA reference with a 100 MOhm source resistance, on a rail of its own
vbias_rail bias_rail 0   {vdd}
ibias_src  bias_rail ibias 10u
rbias_src  bias_rail ibias 100meg

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut       ibias ib1 ib2 vdd 0 bias

* ----------------------------------------------------------------------------
* OTA loads
* ----------------------------------------------------------------------------
* Each output sinks the IB diode of an OTA, which alone sets its voltage;
* the rest of the OTA draws no DC current from IB. The diode is M0 of
* xschem/ota.sch with the same size and junction areas. A whole OTA would
* hold the row to the schematic, because the OTA has no layout of its own.
vmeter1    ib1_load ib1  0
vmeter2    ib2_load ib2  0
xload1     ib1_load ib1_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=3 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0
xload2     ib2_load ib2_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=3 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0

.control
set num_threads=1
save none
save v(ibias) v(ib1) v(ib2) v(xdut.nb) v(xdut.nm) v(xdut.n1) v(xdut.n2) vmeter1#branch vmeter2#branch

* A failed let keeps the old value without a word, so every reading starts
* from a value that fails.
let failed = 0
let supply = @vsupply[dc]

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op

let current_1 = -1
let current_2 = -1
let current_1 = 1e6 * i(vmeter1)
let current_2 = 1e6 * i(vmeter2)
if (current_1 < 4) | (current_1 > 6) | (current_2 < 4) | (current_2 > 6)
  echo bias: output current not read or not near 5 uA
  let failed = 1
end

let reference_v = -1
let reference_v = v(ibias)
if (reference_v <= 0) | (reference_v >= supply)
  echo bias: IBIAS node outside the supply
  let failed = 1
end
let output_v = 1000
let output_v = v(ib1)
let output_2 = 1000
let output_2 = v(ib2)
if output_2 < output_v
  let output_v = output_2
end
if (output_v <= 0) | (output_v >= supply)
  echo bias: IB pin outside the supply
  let failed = 1
end

* ----------------------------------------------------------------------------
* Inner nodes
* ----------------------------------------------------------------------------
* Vds of the mirror units (NM, N1, N2) and of the output cascodes, and the
* level shift across R0
let level_nb = -1
let level_nm = -1
let level_n1 = -1
let level_n2 = -1
let level_nb = v(xdut.nb)
let level_nm = v(xdut.nm)
let level_n1 = v(xdut.n1)
let level_n2 = v(xdut.n2)
if (level_nb <= 0) | (level_nm <= 0) | (level_n1 <= 0) | (level_n2 <= 0)
  echo bias: inner node not read
  let failed = 1
end
let mirror_least = (level_n1 lt level_n2) * level_n1 + (level_n1 ge level_n2) * level_n2
let cascode_1 = v(ib1) - level_n1
let cascode_2 = v(ib2) - level_n2
let cascode_least = (cascode_1 lt cascode_2) * cascode_1 + (cascode_1 ge cascode_2) * cascode_2
let shift = reference_v - level_nb

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed = 0
  let current_total = current_1 + current_2
  let mirror_mv = 1000 * mirror_least
  let reference_mv = 1000 * level_nm
  let cascode_mv = 1000 * cascode_least
  let shift_mv = 1000 * shift
  echo ib1_ua = $&current_1
  echo ib2_ua = $&current_2
  echo ib_total_ua = $&current_total
  echo mirror_vds_mv = $&mirror_mv
  echo reference_vds_mv = $&reference_mv
  echo cascode_vds_mv = $&cascode_mv
  echo level_shift_mv = $&shift_mv
  echo ibias_v = $&reference_v
  echo ib_pin_v = $&output_v
else
  echo bias: no current printed
end
.endc

.end
