* gc_lpf: passive second-order loop filter on VCTL: series R + C1 to VSS, shunt C2 to VSS.
* Ports: VCTL VZ VSS (VZ = C1's node, brought out so that MDLL mode's charge reaches C1 without R). Budget: no power; ideal parts with corner spread (rscale, cscale).
* Sized from the ring gain as measured (char_ring, tt, band 7 mid window: Kvco 6.1 GHz/V, ring
* period slope 484 ps/V) with Icp = 20 uA. PLL mode: crossover wc = Icp R Kvco / 8 = 2 pi x 9.7 MHz,
* zero 1/(R C1) = 2 pi x 4.0 MHz (wc/2.4), C2 pole 2 pi x 80 MHz; phase margin about 60 degrees.
* MDLL mode: per reference cycle g = 8 K_T Icp / C1 = 0.0077 (crossover 0.6 MHz at 500 MHz): the
* injection, not the loop, holds the phase; the loop only trims the period.
.subckt gc_lpf VCTL VZ VSS
R1    VCTL VZ  {4k*rscale}     $ sets the PLL-mode crossover (~10 MHz at tt, under the 15 MHz design aim)
C1    VZ   VSS {10p*cscale}    $ zero at wc/2.4 for phase margin
C2    VCTL VSS {0.5p*cscale}   $ C1/20: smooths the R kick of each pump pulse, pole 8x above wc
Cw_vz VZ   VSS {cwire}
.ends gc_lpf
