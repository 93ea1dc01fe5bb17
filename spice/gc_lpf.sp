* gc_lpf: passive second-order loop filter on VCTL: series R + C1 to VSS, shunt C2 to VSS.
* Ports: VCTL VSS. Budget: no power; ideal parts with corner spread (rscale, cscale).
* First-cut values (R = 8k, C1 = 2p, C2 = 100f); the lead sets them from the measured ring gain.
.subckt gc_lpf VCTL VSS
R1    VCTL vz  {8k*rscale}    $ zero: R*C1 = 16 ns (first cut)
C1    vz   VSS {2p*cscale}    $ integrating cap (first cut)
C2    VCTL VSS {100f*cscale}  $ ripple pole: C2 = C1/20 (first cut)
Cw_vz vz   VSS {cwire}
.ends gc_lpf
