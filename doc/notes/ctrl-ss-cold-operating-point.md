# Operating points at ss, -40 C

At ss, -40 C and 1.62 V a plain operating point of ctrl_port fails at about one control point in ten: gmin and source stepping fail, and the transient operating point that ngspice falls back on ends in a slewing state, for example with SUM at VDD or GP1 0.3 V high. A transient from such a state settles to the normal operating point within 100 us, and 10 us and 100 us supply ramps start normally, so the cell has no second stable state there. A deck with `.options rshunt=1e12` and `.nodeset` on B1, B2, RP, RN, FG, D0 and BREF (0.85, 0.85, 1.32, 0.59, 0.51, 1.19 and 0.81 V) avoids most of these failures but not all of them. The cause has not been isolated.
