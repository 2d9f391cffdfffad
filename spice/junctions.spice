* well junctions of the kit's parasitic diodes without their series resistance.
* The kit's cards give rs = 900e-12 per unit area, which leaves a 1e12 S branch
* that ngspice cannot balance: currents go missing at the well node and the
* operating point can hang. Capacitance, leakage and corner switches are the kit's.
* capacitance scales cj and cjsw only, so that a junction beside an extracted
* cell whose wiring already holds the well's capacitance keeps its leakage.

.subckt caplog_junction_pw2dn a c area=1 perim=1 capacitance=1
d1 a c pw2dn area={area} pj={perim}
.model pw2dn d level=3 tlevc=1 area=1e12
+ cj={capacitance*sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={capacitance*3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30
.ends caplog_junction_pw2dn

.subckt caplog_junction_ps2dn a c area=1 perim=1 capacitance=1
d1 a c ps2dn area={area} pj={perim}
.model ps2dn d level=3 tlevc=1 area=1e12
+ cj={capacitance*sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={capacitance*8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30
.ends caplog_junction_ps2dn

.subckt caplog_junction_pd2nw a c area=1 perim=1 capacitance=1
d1 a c pd2nw area={area} pj={perim}
.model pd2nw d level=3 tlevc=1 area=1e12
+ cj={capacitance*sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348
+ cjsw={capacitance*5.822e-010*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348
+ cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-018 jsw=4.94e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106
+ eg=1.17 xti=5.2 tref=30
.ends caplog_junction_pd2nw
