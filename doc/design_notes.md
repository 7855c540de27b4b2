# Design notes

Each failure met while designing, with its cause and fix.

## The SAR took two steps on each valid edge

- Seen in the first cal run at typ (schematic). cmp_en rose one cal_clk edge early, and the code went from 16 to 4 on one strobe.
- Cause: the logic's input bridges had a dead band between 0.45 and 0.55 of VDD, which the bridge reports as X. Verilog counts 0 to X and X to 1 as two rising edges, so every clock and every valid edge advanced the logic twice.
- Fix: the input bridges use one threshold at VDD/2.
