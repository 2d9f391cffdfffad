# Parasitic diode models break current balance in ngspice

In the vtoi bench the drive resistor R_D carried 45 uA at idle instead of I_CELL, then 20 uA, and a second run of the same circuit found OA1's output above EN. The kit's parasitic diode subcircuits (pw2dn, pd2nw, ps2dn) give rs = 900e-12 per unit area, so the 1000 um2 p-well diode of the gain core gets about 1e-12 Ohm in series, and ngspice cannot balance currents around a 1e12 S branch. The diode at EN then injected or absorbed tens of microamperes that appeared at no other terminal, and a lone reverse-biased 1000 um2 pw2dn fed by 1 uA did not finish its operating point. The cells now use spice/junctions.spice, the same junction cards with the series resistance left out, which restores current balance and keeps the junction capacitance (0.30 pF for 1000 um2 at 1.1 V reverse bias), the leakage and the corner switches.
