# Clock generator design note

## 1. Non-overlap gap too short at ff

Each phase starts after the other phase's PHD output has fallen and passed
two slow inverters. With L = 1 um in those inverters the gap from PH1D falling
to PH2 rising was 0.93 ns at ff, 1.98 V, 85 C (50 % points), below the 1 ns
required.

## 2. Fix

The gap inverters were lengthened to L = 1.5 um. The gaps measured with six
tgate loads and 30 fF on each phase, the comparator on PH1 and the input
switch on PH1D are listed below. The switch gap runs from the input switch
gates passing 10 % (NMOS) and 90 % (PMOS) of the supply to the first PH2
switch gate doing the same.

| Corner                  | Gap, 50 % (ns) | Gap, 10 % (ns) | Switch gap (ns) |
|-------------------------|----------------|----------------|-----------------|
| ff, 1.98 V, 85 C        | 1.69           | 1.51           | 1.42            |
| ff, 1.98 V, -20 C       | 1.50           | 1.34           | 1.24            |
| tt, 1.80 V, 27 C        | 2.21           | 2.01           | 1.89            |
| ss, 1.60 V, -20 C       | 3.44           | 3.17           | 2.96            |

## 3. Gap inverters for the drawn column

The drawn cell, with doubled final drivers and 90 fF lines of the column,
put CLK to PH1 at 7.45 ns at ss, beyond the 6.5 ns that the d budget
holds. The wiring of the long-L outputs costs about 0.1 ns a femtofarad
there. The gap inverters were shortened to L = 1.2 um, which keeps 1.45 ns
of gap at ff on the drawn lines and gives 6.27 ns at ss (clock generator
layout note, sections 6 and 7.3). The table of section 2 was measured with
L = 1.5 um on the schematic.
