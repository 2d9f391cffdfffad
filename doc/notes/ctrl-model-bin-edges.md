# Transistor sizes on model bin edges

An nfet_01v8 of W=0.42, L=20 returned NaN at ss, -40 C with the parameter set that xschem writes, and inside the copier it showed up as a device with negative output conductance and 21 uA at 80 mV of drain voltage, which held the copier in a false state. A pfet_01v8 longer than 20 um has no model bin and stops the run. The start-up device is now W=0.5, L=16, and every size used in ctrl_port and trim_dac gives finite transconductance in a scan at tt, 27 C, ss, -40 C and ff, 85 C.
