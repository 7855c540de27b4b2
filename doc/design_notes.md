# Design notes

Each failure met while designing, with its cause and fix.

## The SAR took two steps on each valid edge

- Seen in the first cal run at typ (schematic). cmp_en rose one cal_clk edge early, and the code went from 16 to 4 on one strobe.
- Cause: the logic's input bridges had a dead band between 0.45 and 0.55 of VDD, which the bridge reports as X. Verilog counts 0 to X and X to 1 as two rising edges, so every clock and every valid edge advanced the logic twice.
- Fix: the input bridges use one threshold at VDD/2.

## The sw average drifted from its crossing duty at the skew corners

- Seen in chain runs at slow_cold and fs_hot (schematic). With a 175 um output PMOS, the average of sw sat 0.57% and 0.53% below the crossing duty, which used up the 0.6% budget for that term.
- Cause: the PMOS on-resistance rose above the NMOS one at those corners, so the load current dropped more voltage across the high half.
- Fix: the PMOS was widened to 195 um. The worst gap is now 0.34%.

## Unequal dead time on the two edges shifted the duty

- Seen in the chain bench at typ (schematic). A first skew of the split last stage gave 26 ps on one edge and 35 ps on the other. A 24 ps change in that imbalance moved the untrimmed duty by 1.2%.
- Cause: during the dead time sw is pulled by the load current alone, so each edge's dead time shifts that edge.
- Fix: the weak devices of the two last inverters were resized to give 36 and 39 ps at typ.

## Without dead time the output stage lost 3 points of efficiency

- Seen at typ (schematic) with unskewed last inverters: efficiency fell from 37.3% to 34.2%.
- Cause: both output devices conducted at each edge, and Csh was charged from the rail instead of by the lagging load current.
- Fix: the skewed split last stage. Kept as designed.

## Output on-resistance is half the planned 20 ohm

- With the planned widths (NMOS 70 um, PMOS near 175 um) the kit's models give 9 to 13 ohm at every corner, not 20 ohm. The widths were kept, because the gate drive already fits the driver budget. The lower resistance raises output power and efficiency.
