# N-tap slope differing between polarities

The first tap copies gave GN2 - GNB = +86.1 mV at VC - VCREF = +0.5 V but -90.1 mV at -0.5 V at tt, 27 C, a 4.5 % slope difference that leaves about 1.2 % of full scale between the transfer and its best line. Each path ran its copies through a diode-connected PMOS at 1.1 to 1.2 V of V_SG, so NMOS devices that should match saw drain voltages 0.3 V apart. NMOS cascodes (MK1 to MK5) on one gate bias now hold every NMOS copy at the same drain voltage, and the PMOS mirrors are W/L = 100 at L=2 so that the diode voltage stays close to the drain voltage of the copies. The two slopes now differ by 0.7 % at tt, 27 C and by 2.1 % at ss, -40 C.
