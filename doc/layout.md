# Drawn core

We draw four cells with short Magic Tcl scripts in `layout/`: the driver chain, the output stage, the duty detector and the comparator. Each script places the kit's own devices (`magic::gencell`) by hand and wires them with explicit rectangles and vias. There is no router and no generator of our own. `make layouts` writes `build/layout/CELL.gds`, and nothing of it is committed. The buffer and the DAC stay schematic.

Each drawn cell has a configuration of kind analog (`signoff/CELL.toml`) with DRC in the kit's KLayout deck, LVS through Magic and netgen, capacitance-only extraction, and one row on the cell alone at typ, slow_cold and fast_hot. In `signoff/dpa.toml` every bench simulates the four cells extracted, and their share of the estimated wire loads (gp, gn, sw, det_p, det_n) has left `spice/dpa_top.spice` and the benches.

The kit's deck, as signoff runs it, does not report two metal shapes wider than 10 um that face each other over more than 10 um closer than the 0.6 um of rule Mn.f, and neither does the kit's `run_drc.py` with its maximal rule set (`doc/design_notes.md`, "CB's bottom plate sat 0.3 um from CSH's"). In dpa_output, CSH's and CB's bottom plates (Metal5, 44.2 and 67.57 um tall) are drawn 0.6 um apart. That space was measured with a scratch KLayout script on the GDS from `make layouts`, which also found no other such pair on Metal1 to Metal5 or TopMetal1 in the four drawn cells. No committed check covers this rule.

| Cell | Matching and parasitics | Row of its own configuration |
|---|---|---|
| dpa_driver | stages in line, the last stage's halves crossed so that gp and gn run side by side on Metal3 with equal length | least dead time between gp and gn, at least 10 ps |
| dpa_output | PMOS and NMOS finger arrays either side of an 8 um sw spine, Csh beside the devices, CB as three units toward rf_out | drain efficiency of the stage alone, at least 47.58% |
| dpa_detector | 16 rppd stripes with the P and N filter resistors alternating between dummies and the divider beside them in 1-3-4-2 order, the 14 capacitor units in one 2 x 8 array, each set closed under point reflection, with mid_p and mid_n on separate channels, det_p and det_n leaving as a pair away from sw | settling error 90 ns after a 16-code step, at most 0.05% of duty |
| dpa_comparator | input pair as a 2 x 2 cross-quad with dummies at both ends, the StrongARM mirrored about its centre line | lead of cmp over valid at 1 mV overdrive, at least 1 ns |

## Parasitics against the budgets

Figures from `signoff extract` runs on the layouts as committed (extracted layout, capacitance only); dpa_output's from the extraction in the CI run on commit 9f476a4.

| Net | Wiring capacitance | Budget |
|---|---|---|
| sw (dpa_output) | 95.2 fF | at most 100 fF above the schematic |
| rf_out (dpa_output) | 129.1 fF, 115.0 fF of it to vss, mostly CB's bottom plates over the substrate | none |
| gp, gn (dpa_driver) | 7.0 fF, 4.6 fF (2.3% and 3.8% of their 311 fF and 120 fF loads) | each at most 30 fF, within 10 fF of an equal share |
| dp, dn (dpa_comparator) | 9.82 fF, 9.99 fF | within 0.5 fF of each other |
| xp, xn (dpa_comparator) | 3.988 fF, 3.996 fF | within 0.5 fF of each other |
| mid_p, mid_n (dpa_detector) | 24.5 fF, 25.9 fF of wiring, about 0.45% apart with their six capacitor units | within 1% of each other |
| det_p, det_n (dpa_detector) | 5.09 fF, 5.12 fF of wiring | within 1% of each other |

The detector's node figures leave out the rppd model's own terminal capacitance, which the schematic and the layout share. The mid_p tracks run above and below the capacitor array and mid_n in the channel between its rows, each at least 2.5 um from every top plate, so the coupling between mid_p and mid_n is 2.8 fF (17.6 fF in the first drawing, which ran both on neighbouring TopMetal2 tracks). The detector's figures come from extraction runs made while redrawing it, before the final CI run.

## Resistance of the output stage's current path

The extraction holds no resistance, so the output stage's high-current path was computed by hand from the drawn widths and lengths in `layout/dpa_output.tcl` and the sheet and via resistances of the kit's Magic extraction rules (Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm a cut, typical; 135, 103, 21 mohm/sq and 20 and 4 ohm at the high end).

| Path | Metal, typical / high (ohm) | Vias, typical / high (ohm) | Total, typical / high (ohm) |
|---|---|---|---|
| vdd port to PMOS sources | 0.12 / 0.14 | 0.21 / 0.46 | 0.32 / 0.59 |
| PMOS drains to sw (TopMetal1) | 0.07 / 0.08 | 0.36 / 0.77 | 0.43 / 0.85 |
| sw to NMOS drains | 0.07 / 0.09 | 0.69 / 1.52 | 0.77 / 1.60 |
| NMOS sources to vss port | 0.20 / 0.24 | 0.47 / 1.05 | 0.68 / 1.29 |
| sw to CB (TopMetal1) | 0.06 / 0.07 | none | 0.06 / 0.07 |

The metal is below 1 ohm on every path. With the vias at their high-end values the two NMOS paths reach 1.60 and 1.29 ohm, because each strip stacks only five cuts over its own half (35 cuts on the NMOS drains, 40 on its sources). More cuts would bring them below 1 ohm. This is not done yet.

## Known loose ends

- The top level is not drawn. The driver brings gp and gn out on Metal3 at its right edge, while the output stage takes them on Metal2 about 11 um apart on its left side, so joining the two needs a short fan-out that no extraction holds yet.
- In the extracted comparator one dummy carries a source area of 43 pF, because Magic gives it the whole vss tap diffusion. All its terminals are on vss, so it changes nothing.
- The detector's carrier ripple at det_p is 0.36% of VDD peak to peak at fast_hot (0.24% at typ, 0.16% at slow_cold) since its first pole was made faster for settling, against 0.22% before and the plan's 0.1%. The comparator integrates it away, and the detector offset row, which strobes on the real ripple, holds it. A small matched coupling from each first-pole node to its own det node would cancel part of it (1.5 fF cut it by 30% in a schematic run) but is not drawn.

## Pictures

Drawn by `make layout-plots` (`doc/plot_layout.py`, KLayout with the kit's layer colours) from the GDS that `make layouts` wrote: dpa_output's from the layout as committed, the other three at the commit that added them.

![dpa_driver](dpa_driver.png)
![dpa_output](dpa_output.png)
![dpa_detector](dpa_detector.png)
![dpa_comparator](dpa_comparator.png)
