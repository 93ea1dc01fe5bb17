* Behavioural stand-in for gc_cp (same ports): PLL pump 20 uA into VCTL while INJ_EN is low; MDLL pump 300 uA into VZ (C1's node) while INJ_EN is high; EN gates both, FORCE ties VCTL to VMID, INJ_EN shorts the filter's R (VCTL to VZ).
.subckt gc_cp UP UPB DN DNB IBN EN FORCE INJ_EN VMID VCTL VZ VDD VSS
Bi VSS VCTL I = 20e-6*0.5*(1+tanh(30*(v(EN)/vdd-0.5)))*0.5*(1-tanh(30*(v(INJ_EN)/vdd-0.5)))*(0.5*(1+tanh(30*(v(UP)/vdd-0.5))) - 0.5*(1+tanh(30*(v(DN)/vdd-0.5))))
Bm VSS VZ I = 300e-6*0.5*(1+tanh(30*(v(EN)/vdd-0.5)))*0.5*(1+tanh(30*(v(INJ_EN)/vdd-0.5)))*(0.5*(1+tanh(30*(v(UP)/vdd-0.5))) - 0.5*(1+tanh(30*(v(DN)/vdd-0.5))))
Bf VSS VCTL I = 0.5*(1+tanh(30*(v(FORCE)/vdd-0.5)))*(v(VMID)-v(VCTL))/1k
Bs VCTL VZ I = 0.5*(1+tanh(30*(v(INJ_EN)/vdd-0.5)))*(v(VCTL)-v(VZ))/500
.ends gc_cp
