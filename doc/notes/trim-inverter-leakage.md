# Pin inverter leakage at ff, 85 C

With L=0.15 pin inverters, trim_dac drew 0.21 uA from VDD at mid-code at ff, 85 C, all of it subthreshold leakage of its eight inverters. The inverters now use L=0.5, which keeps the mid-code supply current below 1 nA at every corner.
