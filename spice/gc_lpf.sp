* gc_lpf: passive second-order loop filter on VCTL: series R + C1 to VSS, shunt C2 to VSS.
* Ports: VCTL VZ VSS (VZ = C1's node, brought out so that MDLL mode's charge reaches C1 without R). Budget: no power; ideal parts with corner spread (rscale, cscale).
* Sized from the ring gain as measured (char_ring, tt, band 7 mid window: Kvco 6.1 GHz/V, ring
* period slope 484 ps/V) with Icp = 20 uA. PLL mode: crossover wc = Icp R Kvco / 8 = 2 pi x 9.7 MHz,
* zero 1/(R C1) = 2 pi x 4.0 MHz (wc/2.4), C2 pole 2 pi x 80 MHz; phase margin about 60 degrees.
* MDLL mode (INJ_EN high): gc_cp's 300 uA MDLL pump charges VZ (C1's node) and a transmission gate
* shorts R, so C1 + C2 act as one integrator: per reference cycle g = 8 K_T Icp_M / (C1 + C2). What
* remains of R is a lag: VCTL follows VZ with tau = Rbyp C1 C2 / (C1 + C2) (Rbyp = R in parallel with
* the gate, char_cp), a = tau fref, and e[k+1] = (1 - g (1 - a)) e[k] - g a e[k-1].
* From measured figures (char_ring per corner at 821603e, band 7 at VCTL 0.30-0.40 V with 0.5 fF tap
* loads; Icp_M = mean of Iup and Idn of char_cp_mdll at VZ = 0.35 V, runs of 821603e; Rbyp from
* char_cp (tt, ss; ff from a plain ngspice op of the same deck lines); IBN scaled from the decks'
* ideal 10 uA to gc_bias's IBN at the corner, 10.08 / 7.66 / 13.80 uA tt / ss / ff):
*   tt: K_T 485 ps/V, Icp_M 314 uA, C1+C2 10.5 pF, Rbyp 794 ohm: g = 0.116; roots 0.881 and 0.025
*       at 500 MHz (a = 0.19); crossover g fref / 2 pi = 8.1 / 9.2 / 10.4 MHz at 437.5 / 500 / 562.5.
*   ss: K_T 479 ps/V, Icp_M 227 uA, 12.6 pF, Rbyp 1132 ohm: g = 0.069; roots 0.929, 0.024; 4.8-6.2 MHz.
*   ff: K_T 401 ps/V, Icp_M 429 uA, 8.4 pF, Rbyp 541 ohm: g = 0.164; roots 0.833, 0.020; 11.4-14.7 MHz.
*   Estimate, not a run: K_T scales about with the period (starved cell), so at ff in the band that
*   holds 4.5 GHz (3.5 GHz) g is 0.18 (0.23) and the crossover 16.3 MHz at both range ends.
* PLL mode, same figures (Icp from char_cp at VCTL 0.35 V: 19.6 / 19.2 / 19.8 uA at the decks' 10 uA,
* scaled by IBN; Kvco band 7 6.35 / 3.30 / 9.57 GHz/V): crossover 10.1 MHz, margin 61.6 deg at tt;
* ss 5.0 MHz, 56 deg; ff 16.8 MHz, 62 deg. Both modes stay under 30 MHz at the worst point estimated.
.subckt gc_lpf VCTL VZ VSS
R1    VCTL VZ  {4k*rscale}     $ sets the PLL-mode crossover (~10 MHz at tt, under the 15 MHz design aim)
C1    VZ   VSS {10p*cscale}    $ zero at wc/2.4 for phase margin
C2    VCTL VSS {0.5p*cscale}   $ C1/20: smooths the R kick of each pump pulse, pole 8x above wc
Cw_vz VZ   VSS {cwire}
.ends gc_lpf
