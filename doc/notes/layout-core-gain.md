# Layout of the gain core

The gain core is drawn by draw_gain_core in layout/core.tcl from the kit's nfet_01v8 and pfet_01v8 generators, with 20 um fingers and L = 0.5 um. The n quad sits on the left in one p-well inside a deep n-well, and the p quad sits on the right in one n-well. Each quad holds two devices as two units each, cross-coupled in two rows: MN1A then MN2A above MN2B then MN1B, and MP1A then MP2A above MP2B then MP1B, so that both devices of a pair share one centroid in both axes. A unit has an even number of fingers and starts and ends on a source, so the two units of a row share a source stripe and every row ends on EN (EP). One dummy finger closes each row end, with gate, source and drain on EN (EP). The gate contacts face outward, and the sources of both rows run to a strap between them (3.2 um of metal1 under metal2 with a tap beneath), which joins the tap ring of the well on both sides. Each device collects its drains on a metal2 band in each row and joins the two bands with one metal3 riser at its own unit's centroid. The two drain routes of a pair are mirror images, of equal length on the same layers, and the drain pin label sits at the middle of the riser. The gate lines run on metal2 tracks above and below the rows and meet on a metal3 riser over the tap ring at the side of the quad. A gate takes the outer track above and the inner one below, so both gate routes of a pair are the same length. The deep n-well has its own n-well collar with an n-tap ring at VDD, and a p-tap ring at VSS surrounds the cell.

| Item | Value |
|---|---|
| Cell size | 116.2 um by 57.4 um (6669 um2) |
| n quad tap ring (EN), outer edge | 35.9 um by 49.8 um |
| p quad tap ring (EP), outer edge | 67.5 um by 49.8 um |

## Summing-junction load

With the generators' default contacts (local interconnect, contacts and metal1 along the whole of every source and drain stripe), Magic extracted 124 fF of wiring on SJINN and SJOUTN and 244 fF on SJINP and SJOUTP. Most of it was coupling between each drain stripe and the neighbouring source stripes and gates over the 20 um finger, 400 um of drain edge per n device and 800 um per p device.

The drains are now contacted over only the middle 4 um of each finger, the kit generator's minimum coverage of 20 %, and carry no metal1 except a pad under each via. The drain resistance this adds is a few tens of ohms per device, which the saturated devices do not see. The sources are contacted over their full length but carry metal1 only at the strap end, because metal1 source stripes beside the drain contacts alone added about 13 fF to each p summing junction. Local interconnect then adds about 25 ohm to the source of an n device and 13 ohm to a p device, 0.15 mV at the 6 uA signal peak. Each drain band ends at its riser instead of crossing both units. The summing junctions are now 23.5 fF (n) and 42.9 fF (p), under the 50 fF allowed.

## Wells

| Well | Junction | Area (um2) | Perimeter (um) |
|---|---|---|---|
| p-well at EN | to deep n-well | 1873.0 | 175.3 |
| deep n-well at VDD | to substrate | 2064.3 | 183.9 |
| n-well at EP | to substrate | 3454.5 | 237.7 |

The p-well is the hole of the n-well collar. The collar extends 0.5 um beyond the deep n-well, so the n region at VDD meets the substrate over 40.0 um by 53.9 um (2157.2 um2, 187.9 um).

## Extracted capacitance

Wiring capacitance from `signoff extract`, summed over every other node:

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| SJINN | 23.5 | EN 13.4, GN1 6.9, GN2 1.3, VSS 1.0, SJOUTN 0.9 |
| SJOUTN | 23.5 | EN 13.4, GN2 6.7, GN1 1.5, VSS 1.0, SJINN 0.9 |
| SJINP | 42.9 | EP 25.5, GP1 13.0, GP2 1.7, SJOUTP 1.4, VSS 1.4 |
| SJOUTP | 42.9 | EP 25.5, GP2 12.7, GP1 1.9, SJINP 1.4, VSS 1.4 |
| EN | 345.7 | VDD 240.3, GN1 39.3, GN2 39.3, SJINN 13.4, SJOUTN 13.4 |
| EP | 548.6 | VSS 347.9, GP1 74.5, GP2 74.5, SJINP 25.5, SJOUTP 25.5 |
| GN1 | 63.5 | EN 39.3, GN2 11.8, SJINN 6.9, VSS 3.1, SJOUTN 1.5 |
| GN2 | 62.9 | EN 39.3, GN1 11.8, SJOUTN 6.7, VSS 2.4, SJINN 1.3 |
| GP1 | 116.8 | EP 74.5, GP2 22.3, SJINP 13.0, VSS 4.5, SJOUTP 1.9 |
| GP2 | 116.6 | EP 74.5, GP1 22.3, SJOUTP 12.7, VSS 5.4, SJINP 1.7 |

Note that EN to VDD (240.3 fF), EP to VSS (347.9 fF) and VDD to VSS (268.9 fF) are the wells' area capacitance, which Magic extracts as wiring although it extracts no junction diodes. The junction cards beside the extracted core therefore keep only their leakage (design note *Well junctions beside the extracted cells*).
