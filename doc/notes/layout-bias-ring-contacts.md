# Contact spacing where generated transistors abut

The first GDS of bias_gen failed licon.2 (contact spacing under 0.17 um) 73 times in both the KLayout deck and Magic's rules, always on the vertical edge where two transistors of a row abut.

## Cause

Each transistor from the kit's generator carries its own guard ring, with the ring's centre line on the abutment box. Abutting two cells puts both rings' contact columns on the same edge. Magic writes each cell's contact strip as its own array of cuts centred on that strip. Where the two devices differ in height the strips differ in length, so the two arrays are out of step and their cuts overlap partly, closer than 0.17 um.

## Fix

A transistor with an abutting neighbour on its right is generated with `grc 0`, which leaves the right side of its ring as bare tap diffusion under the neighbour's contact column. The shared edge then has one array of cuts, and the two rings still merge at the same net.
