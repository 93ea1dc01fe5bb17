* gc_dcm_ladder: ratiometric reference ladder of the duty-cycle monitor, 7-bit tap, 30-70 % of VDD.
* Ports: D0 D1 D2 D3 D4 D5 D6 VREF VDD VSS (D0 = LSB).  Budget (tt): step 0.3125 % VDD (0.4/128).
* Two-level (8 x 16) subranging string:
*  coarse string VDD-VSS: 6k, 8 x 1k (c0 = 30 %, c8 = 70 %), 6k; D6..D4 pick segment k by two
*  3-level TG trees (FB = c_k, FT = c_k+1); a fine string (16 x 10k) across FB-FT gives 16 taps;
*  D3..D0 pick tap j by a 4-level TG tree.  VREF(code) = VDD x (0.30 + (code + 0.5) x 0.4/128),
*  code = 16k + j: code 0 = 30.16 %, code 127 = 69.84 %, 50 % lies between codes 63 and 64.
*  The fine string's end resistors are 5k - 3.5k: the 3.5k is the coarse tree (3 TGs nfin=8) as the tt sweep found
*  in series, so tap j sits at (j + 0.5)/16 of the segment; the tree's spread over corners (+-1.5k)
*  moves a tap by < 0.05 % VDD.  Fine string 160k >> 1k segment: loading 0.6 % of a segment.
*  Fine string 160k (not 640k): a full-scale code step settles to 0.1 step in < 1 ns (640k took 3.6 ns).
*  All resistors scale with rscale together (ratiometric); no DC current flows into VREF.
* Devices: 58 TGs + 7 inverters = 130 transistors.  Ladder current 35 uA (25 uW) at tt.
.subckt gc_dcm_ladder D0 D1 D2 D3 D4 D5 D6 VREF VDD VSS
* bit inverters (complements for the TG trees)
MI0N D0B D0 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D0; drives <= 16 TG gates, static
MI0P D0B D0 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI0N
MI1N D1B D1 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D1; drives <= 16 TG gates, static
MI1P D1B D1 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI1N
MI2N D2B D2 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D2; drives <= 16 TG gates, static
MI2P D2B D2 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI2N
MI3N D3B D3 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D3; drives <= 16 TG gates, static
MI3P D3B D3 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI3N
MI4N D4B D4 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D4; drives <= 16 TG gates, static
MI4P D4B D4 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI4N
MI5N D5B D5 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D5; drives <= 16 TG gates, static
MI5P D5B D5 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI5N
MI6N D6B D6 VSS VSS nmos_lvt nfin=1 l=20n $ complement of D6; drives <= 16 TG gates, static
MI6P D6B D6 VDD VDD pmos_lvt nfin=1 l=20n $ pair of MI6N
* coarse string
RB VSS c0 {6k*rscale}    $ 30 % of 20k below c0
RC0 c0 c1 {1k*rscale}  $ 1k segments: 40 % of VDD in 8 steps of 5 %; 1k << 160k fine string
RC1 c1 c2 {1k*rscale}
RC2 c2 c3 {1k*rscale}
RC3 c3 c4 {1k*rscale}
RC4 c4 c5 {1k*rscale}
RC5 c5 c6 {1k*rscale}
RC6 c6 c7 {1k*rscale}
RC7 c7 c8 {1k*rscale}
RT c8 VDD {6k*rscale}    $ 30 % of 20k above c8
* bottom coarse tree: FB = c_k, k = D6 D5 D4
MB10aN c0 D4B B1_0 VSS nmos_lvt nfin=8 l=20n $ nfin=8 TG ~1k: carries the fine string's 220 nA; 3 in series = the 3.5k taken from the end resistors
MB10aP c0 D4 B1_0 VDD pmos_lvt nfin=8 l=20n
MB10bN c1 D4 B1_0 VSS nmos_lvt nfin=8 l=20n
MB10bP c1 D4B B1_0 VDD pmos_lvt nfin=8 l=20n
MB11aN c2 D4B B1_1 VSS nmos_lvt nfin=8 l=20n
MB11aP c2 D4 B1_1 VDD pmos_lvt nfin=8 l=20n
MB11bN c3 D4 B1_1 VSS nmos_lvt nfin=8 l=20n
MB11bP c3 D4B B1_1 VDD pmos_lvt nfin=8 l=20n
MB12aN c4 D4B B1_2 VSS nmos_lvt nfin=8 l=20n
MB12aP c4 D4 B1_2 VDD pmos_lvt nfin=8 l=20n
MB12bN c5 D4 B1_2 VSS nmos_lvt nfin=8 l=20n
MB12bP c5 D4B B1_2 VDD pmos_lvt nfin=8 l=20n
MB13aN c6 D4B B1_3 VSS nmos_lvt nfin=8 l=20n
MB13aP c6 D4 B1_3 VDD pmos_lvt nfin=8 l=20n
MB13bN c7 D4 B1_3 VSS nmos_lvt nfin=8 l=20n
MB13bP c7 D4B B1_3 VDD pmos_lvt nfin=8 l=20n
MB20aN B1_0 D5B B2_0 VSS nmos_lvt nfin=8 l=20n
MB20aP B1_0 D5 B2_0 VDD pmos_lvt nfin=8 l=20n
MB20bN B1_1 D5 B2_0 VSS nmos_lvt nfin=8 l=20n
MB20bP B1_1 D5B B2_0 VDD pmos_lvt nfin=8 l=20n
MB21aN B1_2 D5B B2_1 VSS nmos_lvt nfin=8 l=20n
MB21aP B1_2 D5 B2_1 VDD pmos_lvt nfin=8 l=20n
MB21bN B1_3 D5 B2_1 VSS nmos_lvt nfin=8 l=20n
MB21bP B1_3 D5B B2_1 VDD pmos_lvt nfin=8 l=20n
MB30aN B2_0 D6B FB VSS nmos_lvt nfin=8 l=20n
MB30aP B2_0 D6 FB VDD pmos_lvt nfin=8 l=20n
MB30bN B2_1 D6 FB VSS nmos_lvt nfin=8 l=20n
MB30bP B2_1 D6B FB VDD pmos_lvt nfin=8 l=20n
* top coarse tree: FT = c_k+1
MT10aN c1 D4B T1_0 VSS nmos_lvt nfin=8 l=20n $ same as the bottom tree so both ends see equal series R
MT10aP c1 D4 T1_0 VDD pmos_lvt nfin=8 l=20n
MT10bN c2 D4 T1_0 VSS nmos_lvt nfin=8 l=20n
MT10bP c2 D4B T1_0 VDD pmos_lvt nfin=8 l=20n
MT11aN c3 D4B T1_1 VSS nmos_lvt nfin=8 l=20n
MT11aP c3 D4 T1_1 VDD pmos_lvt nfin=8 l=20n
MT11bN c4 D4 T1_1 VSS nmos_lvt nfin=8 l=20n
MT11bP c4 D4B T1_1 VDD pmos_lvt nfin=8 l=20n
MT12aN c5 D4B T1_2 VSS nmos_lvt nfin=8 l=20n
MT12aP c5 D4 T1_2 VDD pmos_lvt nfin=8 l=20n
MT12bN c6 D4 T1_2 VSS nmos_lvt nfin=8 l=20n
MT12bP c6 D4B T1_2 VDD pmos_lvt nfin=8 l=20n
MT13aN c7 D4B T1_3 VSS nmos_lvt nfin=8 l=20n
MT13aP c7 D4 T1_3 VDD pmos_lvt nfin=8 l=20n
MT13bN c8 D4 T1_3 VSS nmos_lvt nfin=8 l=20n
MT13bP c8 D4B T1_3 VDD pmos_lvt nfin=8 l=20n
MT20aN T1_0 D5B T2_0 VSS nmos_lvt nfin=8 l=20n
MT20aP T1_0 D5 T2_0 VDD pmos_lvt nfin=8 l=20n
MT20bN T1_1 D5 T2_0 VSS nmos_lvt nfin=8 l=20n
MT20bP T1_1 D5B T2_0 VDD pmos_lvt nfin=8 l=20n
MT21aN T1_2 D5B T2_1 VSS nmos_lvt nfin=8 l=20n
MT21aP T1_2 D5 T2_1 VDD pmos_lvt nfin=8 l=20n
MT21bN T1_3 D5 T2_1 VSS nmos_lvt nfin=8 l=20n
MT21bP T1_3 D5B T2_1 VDD pmos_lvt nfin=8 l=20n
MT30aN T2_0 D6B FT VSS nmos_lvt nfin=8 l=20n
MT30aP T2_0 D6 FT VDD pmos_lvt nfin=8 l=20n
MT30bN T2_1 D6 FT VSS nmos_lvt nfin=8 l=20n
MT30bP T2_1 D6B FT VDD pmos_lvt nfin=8 l=20n
* fine string across the selected segment
RFB FB f0 {1.5k*rscale} $ 5k - 3.5k of coarse tree (trimmed on the tt sweep): tap 0 at 1/32 of the segment
RF0 f0 f1 {10k*rscale}  $ 10k: 220 nA, >> off-TG leakage (< 0.1 nA at 125 C)
RF1 f1 f2 {10k*rscale}
RF2 f2 f3 {10k*rscale}
RF3 f3 f4 {10k*rscale}
RF4 f4 f5 {10k*rscale}
RF5 f5 f6 {10k*rscale}
RF6 f6 f7 {10k*rscale}
RF7 f7 f8 {10k*rscale}
RF8 f8 f9 {10k*rscale}
RF9 f9 f10 {10k*rscale}
RF10 f10 f11 {10k*rscale}
RF11 f11 f12 {10k*rscale}
RF12 f12 f13 {10k*rscale}
RF13 f13 f14 {10k*rscale}
RF14 f14 f15 {10k*rscale}
RFT f15 FT {1.5k*rscale} $ as RFB
* fine tree: VREF = f_j, j = D3 D2 D1 D0 (no DC current, sized for settling only)
MF10aN f0 D0B F1_0 VSS nmos_lvt nfin=1 l=20n $ nfin=1 TG: no DC current; least diffusion on the tap nodes
MF10aP f0 D0 F1_0 VDD pmos_lvt nfin=1 l=20n
MF10bN f1 D0 F1_0 VSS nmos_lvt nfin=1 l=20n
MF10bP f1 D0B F1_0 VDD pmos_lvt nfin=1 l=20n
MF11aN f2 D0B F1_1 VSS nmos_lvt nfin=1 l=20n
MF11aP f2 D0 F1_1 VDD pmos_lvt nfin=1 l=20n
MF11bN f3 D0 F1_1 VSS nmos_lvt nfin=1 l=20n
MF11bP f3 D0B F1_1 VDD pmos_lvt nfin=1 l=20n
MF12aN f4 D0B F1_2 VSS nmos_lvt nfin=1 l=20n
MF12aP f4 D0 F1_2 VDD pmos_lvt nfin=1 l=20n
MF12bN f5 D0 F1_2 VSS nmos_lvt nfin=1 l=20n
MF12bP f5 D0B F1_2 VDD pmos_lvt nfin=1 l=20n
MF13aN f6 D0B F1_3 VSS nmos_lvt nfin=1 l=20n
MF13aP f6 D0 F1_3 VDD pmos_lvt nfin=1 l=20n
MF13bN f7 D0 F1_3 VSS nmos_lvt nfin=1 l=20n
MF13bP f7 D0B F1_3 VDD pmos_lvt nfin=1 l=20n
MF14aN f8 D0B F1_4 VSS nmos_lvt nfin=1 l=20n
MF14aP f8 D0 F1_4 VDD pmos_lvt nfin=1 l=20n
MF14bN f9 D0 F1_4 VSS nmos_lvt nfin=1 l=20n
MF14bP f9 D0B F1_4 VDD pmos_lvt nfin=1 l=20n
MF15aN f10 D0B F1_5 VSS nmos_lvt nfin=1 l=20n
MF15aP f10 D0 F1_5 VDD pmos_lvt nfin=1 l=20n
MF15bN f11 D0 F1_5 VSS nmos_lvt nfin=1 l=20n
MF15bP f11 D0B F1_5 VDD pmos_lvt nfin=1 l=20n
MF16aN f12 D0B F1_6 VSS nmos_lvt nfin=1 l=20n
MF16aP f12 D0 F1_6 VDD pmos_lvt nfin=1 l=20n
MF16bN f13 D0 F1_6 VSS nmos_lvt nfin=1 l=20n
MF16bP f13 D0B F1_6 VDD pmos_lvt nfin=1 l=20n
MF17aN f14 D0B F1_7 VSS nmos_lvt nfin=1 l=20n
MF17aP f14 D0 F1_7 VDD pmos_lvt nfin=1 l=20n
MF17bN f15 D0 F1_7 VSS nmos_lvt nfin=1 l=20n
MF17bP f15 D0B F1_7 VDD pmos_lvt nfin=1 l=20n
MF20aN F1_0 D1B F2_0 VSS nmos_lvt nfin=1 l=20n
MF20aP F1_0 D1 F2_0 VDD pmos_lvt nfin=1 l=20n
MF20bN F1_1 D1 F2_0 VSS nmos_lvt nfin=1 l=20n
MF20bP F1_1 D1B F2_0 VDD pmos_lvt nfin=1 l=20n
MF21aN F1_2 D1B F2_1 VSS nmos_lvt nfin=1 l=20n
MF21aP F1_2 D1 F2_1 VDD pmos_lvt nfin=1 l=20n
MF21bN F1_3 D1 F2_1 VSS nmos_lvt nfin=1 l=20n
MF21bP F1_3 D1B F2_1 VDD pmos_lvt nfin=1 l=20n
MF22aN F1_4 D1B F2_2 VSS nmos_lvt nfin=1 l=20n
MF22aP F1_4 D1 F2_2 VDD pmos_lvt nfin=1 l=20n
MF22bN F1_5 D1 F2_2 VSS nmos_lvt nfin=1 l=20n
MF22bP F1_5 D1B F2_2 VDD pmos_lvt nfin=1 l=20n
MF23aN F1_6 D1B F2_3 VSS nmos_lvt nfin=1 l=20n
MF23aP F1_6 D1 F2_3 VDD pmos_lvt nfin=1 l=20n
MF23bN F1_7 D1 F2_3 VSS nmos_lvt nfin=1 l=20n
MF23bP F1_7 D1B F2_3 VDD pmos_lvt nfin=1 l=20n
MF30aN F2_0 D2B F3_0 VSS nmos_lvt nfin=1 l=20n
MF30aP F2_0 D2 F3_0 VDD pmos_lvt nfin=1 l=20n
MF30bN F2_1 D2 F3_0 VSS nmos_lvt nfin=1 l=20n
MF30bP F2_1 D2B F3_0 VDD pmos_lvt nfin=1 l=20n
MF31aN F2_2 D2B F3_1 VSS nmos_lvt nfin=1 l=20n
MF31aP F2_2 D2 F3_1 VDD pmos_lvt nfin=1 l=20n
MF31bN F2_3 D2 F3_1 VSS nmos_lvt nfin=1 l=20n
MF31bP F2_3 D2B F3_1 VDD pmos_lvt nfin=1 l=20n
MF40aN F3_0 D3B VREF VSS nmos_lvt nfin=1 l=20n
MF40aP F3_0 D3 VREF VDD pmos_lvt nfin=1 l=20n
MF40bN F3_1 D3 VREF VSS nmos_lvt nfin=1 l=20n
MF40bP F3_1 D3B VREF VDD pmos_lvt nfin=1 l=20n
* wire load on every local net
Cw_D0B D0B VSS {cwire}
Cw_D1B D1B VSS {cwire}
Cw_D2B D2B VSS {cwire}
Cw_D3B D3B VSS {cwire}
Cw_D4B D4B VSS {cwire}
Cw_D5B D5B VSS {cwire}
Cw_D6B D6B VSS {cwire}
Cw_c0 c0 VSS {cwire}
Cw_c1 c1 VSS {cwire}
Cw_c2 c2 VSS {cwire}
Cw_c3 c3 VSS {cwire}
Cw_c4 c4 VSS {cwire}
Cw_c5 c5 VSS {cwire}
Cw_c6 c6 VSS {cwire}
Cw_c7 c7 VSS {cwire}
Cw_c8 c8 VSS {cwire}
Cw_FB FB VSS {cwire}
Cw_FT FT VSS {cwire}
Cw_f0 f0 VSS {cwire}
Cw_f1 f1 VSS {cwire}
Cw_f2 f2 VSS {cwire}
Cw_f3 f3 VSS {cwire}
Cw_f4 f4 VSS {cwire}
Cw_f5 f5 VSS {cwire}
Cw_f6 f6 VSS {cwire}
Cw_f7 f7 VSS {cwire}
Cw_f8 f8 VSS {cwire}
Cw_f9 f9 VSS {cwire}
Cw_f10 f10 VSS {cwire}
Cw_f11 f11 VSS {cwire}
Cw_f12 f12 VSS {cwire}
Cw_f13 f13 VSS {cwire}
Cw_f14 f14 VSS {cwire}
Cw_f15 f15 VSS {cwire}
Cw_B1_0 B1_0 VSS {cwire}
Cw_B1_1 B1_1 VSS {cwire}
Cw_B1_2 B1_2 VSS {cwire}
Cw_B1_3 B1_3 VSS {cwire}
Cw_B2_0 B2_0 VSS {cwire}
Cw_B2_1 B2_1 VSS {cwire}
Cw_T1_0 T1_0 VSS {cwire}
Cw_T1_1 T1_1 VSS {cwire}
Cw_T1_2 T1_2 VSS {cwire}
Cw_T1_3 T1_3 VSS {cwire}
Cw_T2_0 T2_0 VSS {cwire}
Cw_T2_1 T2_1 VSS {cwire}
Cw_F1_0 F1_0 VSS {cwire}
Cw_F1_1 F1_1 VSS {cwire}
Cw_F1_2 F1_2 VSS {cwire}
Cw_F1_3 F1_3 VSS {cwire}
Cw_F1_4 F1_4 VSS {cwire}
Cw_F1_5 F1_5 VSS {cwire}
Cw_F1_6 F1_6 VSS {cwire}
Cw_F1_7 F1_7 VSS {cwire}
Cw_F2_0 F2_0 VSS {cwire}
Cw_F2_1 F2_1 VSS {cwire}
Cw_F2_2 F2_2 VSS {cwire}
Cw_F2_3 F2_3 VSS {cwire}
Cw_F3_0 F3_0 VSS {cwire}
Cw_F3_1 F3_1 VSS {cwire}
Cw_VREF VREF VSS {cwire}
.ends gc_dcm_ladder
