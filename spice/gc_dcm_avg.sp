* gc_dcm_avg: sampling averager of the duty-cycle monitor.
* CLK (7-9 GHz, full swing) -> two-pole RC low-pass (~280 MHz each) -> R3 + sample switch -> hold cap.
* SAMPLE high: VAVG tracks the filtered clock (VAVG = duty x VDD); SAMPLE low: VAVG holds for the SAR.
* Ports: CLK SAMPLE VAVG VDD VSS.  Budget (tt): ripple <= 0.1 % VDD after sampling, settles < 10 ns.
* R3 with Ch is a third pole (~1.7 GHz) that takes the 7 GHz ripple below 0.1 % VDD peak-to-peak;
* impedance rises stage by stage (C falls) so each stage loads the one before it little.
.subckt gc_dcm_avg CLK SAMPLE VAVG VDD VSS
R1 CLK n1 {25k*rscale}     $ 25k: draws <= 14 uA from the clock pin; 25k x 22f = 289 MHz pole
C1 n1 VSS {22f*cscale}
R2 n1 n2 {60k*rscale}      $ 60k x 9f = 295 MHz pole; 2.4x R1 so stage 2 loads stage 1 lightly
C2 n2 VSS {9f*cscale}
R3 n2 n3 {16k*rscale}      $ third pole with Ch (R3 + switch ~24k x 4f = 1.7 GHz); kept small so settling < 10 ns
* sample switch: transmission gate, lvt nfin=1 (~8 kOhm at mid rail). Hold step on SAMPLE fall (tt):
* nfin 1/1 -0.05 % VDD, 2/2 -0.14 %, n1/p2 +0.29 %: 1/1 balances nmos and pmos injection best.
MSN n3 SAMPLE VAVG VSS nmos_lvt nfin=1 l=20n   $ 1 fin: smallest injection onto the 4f hold cap
MSP n3 SAMPLEB VAVG VDD pmos_lvt nfin=1 l=20n  $ pair of MSN, equal fins balance its injection
MIN SAMPLEB SAMPLE VSS VSS nmos_lvt nfin=1 l=20n $ SAMPLE inverter, drives 1 fin only
MIP SAMPLEB SAMPLE VDD VDD pmos_lvt nfin=1 l=20n $ pair of MIN
Ch VAVG VSS {4f*cscale}    $ hold cap: 4f keeps the ladder of caps falling (C1 > C2 > Ch) for < 10 ns settling
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_SAMPLEB SAMPLEB VSS {cwire}
Cw_VAVG VAVG VSS {cwire}
.ends gc_dcm_avg
