* Behavioural stand-in for gc_refbuf (same ports; VCTL, VBP and the band are not read). REFP/REFN: REF through a 3 ps RC; REFG: REFP
* through a replica of the tap's RC, so REFG and the PFD's FB input see the same path.
.subckt gc_refbuf REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD VSS
Bp p0 VSS V = v(REF)
Bn n0 VSS V = vdd - v(REF)
Rp p0 REFP 1k
Rn n0 REFN 1k
Cp REFP VSS 4f
Cn REFN VSS 4f
Bg g0 VSS V = v(REFP)
Rg g0 REFG 1k
Cg REFG VSS 3f
.ends gc_refbuf
