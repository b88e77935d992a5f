# OTA design note

## 1. Design

Each integrator uses the same two-stage Miller OTA. The input pair is
pfet_01v8_lvt with its n-well on VDD, the first-stage mirror is
nfet_01v8_lvt near weak inversion, and the tail and the second-stage load are
lvt PMOS copies of the diode that carries the 5 uA from the IB pin, in the
ratio 1 to 2 to 4. The Miller capacitor is a kit MIM in series with a
res_high_po nulling resistor. The bias cell sinks 5 uA from each OTA through
nfet_01v8 cascode mirrors, whose cascode gate is lifted above the mirror gate
by a 30 kOhm poly resistor in the 10 uA reference branch.

The device sizes are listed below in micrometres.

| Device          | Type          | W / L       | nf | Bias or value |
|-----------------|---------------|-------------|----|---------------|
| M0 (IB diode)   | pfet_01v8_lvt | 24 / 3      | 6  | 5 uA          |
| M5 (tail)       | pfet_01v8_lvt | 48 / 3      | 12 | 10 uA         |
| M1, M2 (pair)   | pfet_01v8_lvt | 30 / 1.25   | 6  | 5 uA each     |
| M3, M4 (mirror) | nfet_01v8_lvt | 2 / 1       | 1  | 5 uA each     |
| M6 (driver)     | nfet_01v8_lvt | 8 / 1       | 4  | 20 uA         |
| M7 (load)       | pfet_01v8_lvt | 96 / 3      | 24 | 20 uA         |
| RZ              | res_high_po   | 0.35 / 12   |    | 13 kOhm       |
| CC              | cap_mim_m3_1  | 11.5 / 11.5 |    | 270 fF        |

The schematic carries estimated wire capacitors of 5 fF on X and TAIL and
3 fF on D1 and CZ. They are marked lvs_ignore, so the LVS view that the drawn
integrator1 is compared with leaves them out, and its extraction carries the
drawn wiring in their place (about 9, 17 and 8 fF on X, TAIL and D1).

## 2. Results

The figures below come from the ota_gain and stability benches with VCMI at
0.35 V (review finding R12). Gain is the least over both OTAs and 11 output
levels from 0.40 to 1.30 V, and loop gain the least from 0.50 to 1.20 V,
the swing that v1 and v2 use in the channel. Headroom is Vsd - Vsd,sat at
0.85 V out. The phase margin is the least of the six loops of the channel
stability bench with integrator1 extracted (second layout pass), and the
crossing is the unity-gain frequency of the return ratio. The gain figures
are from `make crossings`, the margins from `signoff sim` of the stability
bench.

| Figure                         | ss, 1.60 V, -20 C         | tt, 1.80 V, 27 C | ff, 1.98 V, 85 C | ff, 1.60 V, 85 C |
|--------------------------------|---------------------------|------------------|------------------|------------------|
| Gain (dB)                      | 64.07 to 64.31 (30 samples) | 66.56          | 64.65            | 56.83            |
| Loop gain (dB)                 | 66.88 to 66.98 (30 samples) | 67.27          | 65.63            | 61.11 to 61.94 (30 samples) |
| Pair headroom (mV)             | 401                       | 319              | 218              | 160              |
| Tail headroom (mV)             | 337                       | 618              | 893              | 569              |
| OTA supply current (uA)        | 34.3                      | 35.2             | 36.1             | 35.6             |
| Least phase margin (deg)       | 81.7                      | 68.5             | 61.2             | 61.5             |
| Least gain margin (dB)         | 12.0                      | 13.7             | 15.6             | not run          |

The slew figures of the first cut (23.7, 30.6 and 39.1 V/us at ss, tt and
ff, largest dV/dt of OTA1 in its reset loop for a 0.3 V step) were taken
outside the benches with VCMI at 0.30 V and have not been run again. The
gain margins are those of the schematic channel bench with VCMI at 0.30 V.

## 3. Failures met

### 3.1 Servo loop without an operating point

The first stability bench set OUT at VCMO with an ideal servo on INP and held
INN at VCMI through 1 GH. With one pair size the operating point failed,
ngspice fell back to a transient operating point, and the 1 GH and 1 F
elements kept that transient running for minutes. The bench now closes a DC
path from OUT to INN through 1 GH and a source of VCMO - VCMI, which is a
unity-gain loop that converges at once, and every output level is checked
after the operating point.

### 3.2 Servo error equal to the offset

The gain bench first used a servo of gain 1 on INP, which leaves OUT off its
target by the OTA's own offset. In 14 of 30 mismatch samples that was more
than 5 mV, and the bench correctly refused to print. The servo gain is now
100.

### 3.3 Gain lost to finger binning

The first sizing was drafted with single-finger devices. Netlisted with
fingers, the least gain at ss fell from 64.0 to 61.1 dB, because the kit
selects model bins by finger width. The PMOS mirror moved to L = 3 um and the
pair to 30 by 1.25 um, which brought the least gain back to 64.0 dB.

### 3.4 Gain against reset phase margin

Longer mirror and driver devices (M3, M4, M6 at 1.5 um) added 1.8 dB of gain
but cost 10 to 13 degrees in the reset loop at ff, which fell to 51 degrees.
Those devices stay at L = 1 um, and the gain comes from the PMOS mirror and
the pair instead.

### 3.5 Silent failures in the ngspice control language

A variable in braces is not expanded inside an `if` condition, and a `let`
that fails (a missing vector, a division by zero) keeps the old value without
an error. Both benches copy such values into plain vectors before comparing
them, and start every reading from a value that fails its check.

## 4. Open items

At ff, 1.60 V, 85 C the least gain over the whole 0.40 to 1.30 V is 56.8 dB,
at 1.30 V out, where M7 has too little Vsd. The loop uses 0.57 to 1.18 V at
that crossing, where the gain is at least 61.1 dB over 30 samples. The
specification's gain row applies at ss, so the crossing is listed in
signoff/pending.

The OTA2 transfer loop crosses at 19 to 21 MHz, below the 30 MHz target,
because its feedback factor is near 0.5 (Ci2 of 200 fF against Cs2, Cd2 and
the INN parasitics). A higher GBW at 35 uA costs phase margin in the reset
loop, which is the binding case.
