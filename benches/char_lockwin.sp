char_lockwin: lock-window width of gc_lockwin, skew swept one pair a cycle
* Cost: 40.6 ns simulated at 1 ps max step, one run (about 30 s at tt, signoff sim).
* skew s = t(FB rise) - t(REF rise); cycle k has REF at 0.2 ns + k*0.4 ns; INWIN read 280 ps after REF.
* Window = largest |s| accepted with every smaller |s| on that side accepted (1 ps steps).
* Inputs: ideal 10 ps ramps; REFG high 200 ps, FBG a 110 ps pulse (FB gated by WIN, about Tr/2).
.options method=trap rshunt=1e12
* uic: ngspice's plain operating point of the kit flops' latch loops fails (tt, ff: timestep too small)
* or stops at a mid-rail latch state (ss); the run starts from 0 V (power-up) instead and the first
* 2 cycles are not judged (the whole-IP decks use optran and need no uic).
VDD VDD 0 {vdd}
VREF REFG 0 pwl(0.000000n 0 0.200000n 0 0.210000n {vdd} 0.410000n {vdd} 0.420000n 0 0.600000n 0 0.610000n {vdd} 0.810000n {vdd} 0.820000n 0 1.000000n 0 1.010000n {vdd} 1.210000n {vdd} 1.220000n 0 1.400000n 0 1.410000n {vdd} 1.610000n {vdd} 1.620000n 0 1.800000n 0 1.810000n {vdd} 2.010000n {vdd} 2.020000n 0 2.200000n 0 2.210000n {vdd} 2.410000n {vdd} 2.420000n 0 2.600000n 0 2.610000n {vdd} 2.810000n {vdd} 2.820000n 0 3.000000n 0 3.010000n {vdd} 3.210000n {vdd} 3.220000n 0 3.400000n 0 3.410000n {vdd} 3.610000n {vdd} 3.620000n 0 3.800000n 0 3.810000n {vdd} 4.010000n {vdd} 4.020000n 0 4.200000n 0 4.210000n {vdd} 4.410000n {vdd} 4.420000n 0 4.600000n 0 4.610000n {vdd} 4.810000n {vdd} 4.820000n 0 5.000000n 0 5.010000n {vdd} 5.210000n {vdd} 5.220000n 0 5.400000n 0 5.410000n {vdd} 5.610000n {vdd} 5.620000n 0 5.800000n 0 5.810000n {vdd} 6.010000n {vdd} 6.020000n 0 6.200000n 0 6.210000n {vdd} 6.410000n {vdd} 6.420000n 0 6.600000n 0 6.610000n {vdd} 6.810000n {vdd} 6.820000n 0 7.000000n 0 7.010000n {vdd} 7.210000n {vdd} 7.220000n 0 7.400000n 0 7.410000n {vdd} 7.610000n {vdd} 7.620000n 0 7.800000n 0 7.810000n {vdd} 8.010000n {vdd} 8.020000n 0 8.200000n 0 8.210000n {vdd} 8.410000n {vdd} 8.420000n 0 8.600000n 0 8.610000n {vdd} 8.810000n {vdd} 8.820000n 0 9.000000n 0 9.010000n {vdd} 9.210000n {vdd} 9.220000n 0 9.400000n 0 9.410000n {vdd} 9.610000n {vdd} 9.620000n 0 9.800000n 0 9.810000n {vdd} 10.010000n {vdd} 10.020000n 0 10.200000n 0 10.210000n {vdd} 10.410000n {vdd} 10.420000n 0 10.600000n 0 10.610000n {vdd} 10.810000n {vdd} 10.820000n 0 11.000000n 0 11.010000n {vdd} 11.210000n {vdd} 11.220000n 0 11.400000n 0 11.410000n {vdd} 11.610000n {vdd} 11.620000n 0 11.800000n 0 11.810000n {vdd} 12.010000n {vdd} 12.020000n 0 12.200000n 0 12.210000n {vdd} 12.410000n {vdd} 12.420000n 0 12.600000n 0 12.610000n {vdd} 12.810000n {vdd} 12.820000n 0 13.000000n 0 13.010000n {vdd} 13.210000n {vdd} 13.220000n 0 13.400000n 0 13.410000n {vdd} 13.610000n {vdd} 13.620000n 0 13.800000n 0 13.810000n {vdd} 14.010000n {vdd} 14.020000n 0 14.200000n 0 14.210000n {vdd} 14.410000n {vdd} 14.420000n 0 14.600000n 0 14.610000n {vdd} 14.810000n {vdd} 14.820000n 0 15.000000n 0 15.010000n {vdd} 15.210000n {vdd} 15.220000n 0 15.400000n 0 15.410000n {vdd} 15.610000n {vdd} 15.620000n 0 15.800000n 0 15.810000n {vdd} 16.010000n {vdd} 16.020000n 0 16.200000n 0 16.210000n {vdd} 16.410000n {vdd} 16.420000n 0 16.600000n 0 16.610000n {vdd} 16.810000n {vdd} 16.820000n 0 17.000000n 0 17.010000n {vdd} 17.210000n {vdd} 17.220000n 0 17.400000n 0 17.410000n {vdd} 17.610000n {vdd} 17.620000n 0 17.800000n 0 17.810000n {vdd} 18.010000n {vdd} 18.020000n 0 18.200000n 0 18.210000n {vdd} 18.410000n {vdd} 18.420000n 0 18.600000n 0 18.610000n {vdd} 18.810000n {vdd} 18.820000n 0 19.000000n 0 19.010000n {vdd} 19.210000n {vdd} 19.220000n 0 19.400000n 0 19.410000n {vdd} 19.610000n {vdd} 19.620000n 0 19.800000n 0 19.810000n {vdd} 20.010000n {vdd} 20.020000n 0 20.200000n 0 20.210000n {vdd} 20.410000n {vdd} 20.420000n 0 20.600000n 0 20.610000n {vdd} 20.810000n {vdd} 20.820000n 0 21.000000n 0 21.010000n {vdd} 21.210000n {vdd} 21.220000n 0 21.400000n 0 21.410000n {vdd} 21.610000n {vdd} 21.620000n 0 21.800000n 0 21.810000n {vdd} 22.010000n {vdd} 22.020000n 0 22.200000n 0 22.210000n {vdd} 22.410000n {vdd} 22.420000n 0 22.600000n 0 22.610000n {vdd} 22.810000n {vdd} 22.820000n 0 23.000000n 0 23.010000n {vdd} 23.210000n {vdd} 23.220000n 0 23.400000n 0 23.410000n {vdd} 23.610000n {vdd} 23.620000n 0 23.800000n 0 23.810000n {vdd} 24.010000n {vdd} 24.020000n 0 24.200000n 0 24.210000n {vdd} 24.410000n {vdd} 24.420000n 0 24.600000n 0 24.610000n {vdd} 24.810000n {vdd} 24.820000n 0 25.000000n 0 25.010000n {vdd} 25.210000n {vdd} 25.220000n 0 25.400000n 0 25.410000n {vdd} 25.610000n {vdd} 25.620000n 0 25.800000n 0 25.810000n {vdd} 26.010000n {vdd} 26.020000n 0 26.200000n 0 26.210000n {vdd} 26.410000n {vdd} 26.420000n 0 26.600000n 0 26.610000n {vdd} 26.810000n {vdd} 26.820000n 0 27.000000n 0 27.010000n {vdd} 27.210000n {vdd} 27.220000n 0 27.400000n 0 27.410000n {vdd} 27.610000n {vdd} 27.620000n 0 27.800000n 0 27.810000n {vdd} 28.010000n {vdd} 28.020000n 0 28.200000n 0 28.210000n {vdd} 28.410000n {vdd} 28.420000n 0 28.600000n 0 28.610000n {vdd} 28.810000n {vdd} 28.820000n 0 29.000000n 0 29.010000n {vdd} 29.210000n {vdd} 29.220000n 0 29.400000n 0 29.410000n {vdd} 29.610000n {vdd} 29.620000n 0 29.800000n 0 29.810000n {vdd} 30.010000n {vdd} 30.020000n 0 30.200000n 0 30.210000n {vdd} 30.410000n {vdd} 30.420000n 0 30.600000n 0 30.610000n {vdd} 30.810000n {vdd} 30.820000n 0 31.000000n 0 31.010000n {vdd} 31.210000n {vdd} 31.220000n 0 31.400000n 0 31.410000n {vdd} 31.610000n {vdd} 31.620000n 0 31.800000n 0 31.810000n {vdd} 32.010000n {vdd} 32.020000n 0 32.200000n 0 32.210000n {vdd} 32.410000n {vdd} 32.420000n 0 32.600000n 0 32.610000n {vdd} 32.810000n {vdd} 32.820000n 0 33.000000n 0 33.010000n {vdd} 33.210000n {vdd} 33.220000n 0 33.400000n 0 33.410000n {vdd} 33.610000n {vdd} 33.620000n 0 33.800000n 0 33.810000n {vdd} 34.010000n {vdd} 34.020000n 0 34.200000n 0 34.210000n {vdd} 34.410000n {vdd} 34.420000n 0 34.600000n 0 34.610000n {vdd} 34.810000n {vdd} 34.820000n 0 35.000000n 0 35.010000n {vdd} 35.210000n {vdd} 35.220000n 0 35.400000n 0 35.410000n {vdd} 35.610000n {vdd} 35.620000n 0 35.800000n 0 35.810000n {vdd} 36.010000n {vdd} 36.020000n 0 36.200000n 0 36.210000n {vdd} 36.410000n {vdd} 36.420000n 0 36.600000n 0 36.610000n {vdd} 36.810000n {vdd} 36.820000n 0 37.000000n 0 37.010000n {vdd} 37.210000n {vdd} 37.220000n 0 37.400000n 0 37.410000n {vdd} 37.610000n {vdd} 37.620000n 0 37.800000n 0 37.810000n {vdd} 38.010000n {vdd} 38.020000n 0 38.200000n 0 38.210000n {vdd} 38.410000n {vdd} 38.420000n 0 38.600000n 0 38.610000n {vdd} 38.810000n {vdd} 38.820000n 0 39.000000n 0 39.010000n {vdd} 39.210000n {vdd} 39.220000n 0 39.400000n 0 39.410000n {vdd} 39.610000n {vdd} 39.620000n 0 39.800000n 0 39.810000n {vdd} 40.010000n {vdd} 40.020000n 0 40.200000n 0 40.210000n {vdd} 40.410000n {vdd} 40.420000n 0)
VFB FBG 0 pwl(0.000000n 0 0.200000n 0 0.210000n {vdd} 0.320000n {vdd} 0.330000n 0 0.600000n 0 0.610000n {vdd} 0.720000n {vdd} 0.730000n 0 1.000000n 0 1.010000n {vdd} 1.120000n {vdd} 1.130000n 0 1.405000n 0 1.415000n {vdd} 1.525000n {vdd} 1.535000n 0 1.795000n 0 1.805000n {vdd} 1.915000n {vdd} 1.925000n 0 2.210000n 0 2.220000n {vdd} 2.330000n {vdd} 2.340000n 0 2.590000n 0 2.600000n {vdd} 2.710000n {vdd} 2.720000n 0 3.100000n 0 3.110000n {vdd} 3.220000n {vdd} 3.230000n 0 3.300000n 0 3.310000n {vdd} 3.420000n {vdd} 3.430000n 0 3.815000n 0 3.825000n {vdd} 3.935000n {vdd} 3.945000n 0 4.216000n 0 4.226000n {vdd} 4.336000n {vdd} 4.346000n 0 4.617000n 0 4.627000n {vdd} 4.737000n {vdd} 4.747000n 0 5.018000n 0 5.028000n {vdd} 5.138000n {vdd} 5.148000n 0 5.419000n 0 5.429000n {vdd} 5.539000n {vdd} 5.549000n 0 5.820000n 0 5.830000n {vdd} 5.940000n {vdd} 5.950000n 0 6.221000n 0 6.231000n {vdd} 6.341000n {vdd} 6.351000n 0 6.622000n 0 6.632000n {vdd} 6.742000n {vdd} 6.752000n 0 7.023000n 0 7.033000n {vdd} 7.143000n {vdd} 7.153000n 0 7.424000n 0 7.434000n {vdd} 7.544000n {vdd} 7.554000n 0 7.825000n 0 7.835000n {vdd} 7.945000n {vdd} 7.955000n 0 8.226000n 0 8.236000n {vdd} 8.346000n {vdd} 8.356000n 0 8.627000n 0 8.637000n {vdd} 8.747000n {vdd} 8.757000n 0 9.028000n 0 9.038000n {vdd} 9.148000n {vdd} 9.158000n 0 9.429000n 0 9.439000n {vdd} 9.549000n {vdd} 9.559000n 0 9.830000n 0 9.840000n {vdd} 9.950000n {vdd} 9.960000n 0 10.231000n 0 10.241000n {vdd} 10.351000n {vdd} 10.361000n 0 10.632000n 0 10.642000n {vdd} 10.752000n {vdd} 10.762000n 0 11.033000n 0 11.043000n {vdd} 11.153000n {vdd} 11.163000n 0 11.434000n 0 11.444000n {vdd} 11.554000n {vdd} 11.564000n 0 11.835000n 0 11.845000n {vdd} 11.955000n {vdd} 11.965000n 0 12.236000n 0 12.246000n {vdd} 12.356000n {vdd} 12.366000n 0 12.637000n 0 12.647000n {vdd} 12.757000n {vdd} 12.767000n 0 13.038000n 0 13.048000n {vdd} 13.158000n {vdd} 13.168000n 0 13.439000n 0 13.449000n {vdd} 13.559000n {vdd} 13.569000n 0 13.840000n 0 13.850000n {vdd} 13.960000n {vdd} 13.970000n 0 14.241000n 0 14.251000n {vdd} 14.361000n {vdd} 14.371000n 0 14.642000n 0 14.652000n {vdd} 14.762000n {vdd} 14.772000n 0 15.043000n 0 15.053000n {vdd} 15.163000n {vdd} 15.173000n 0 15.444000n 0 15.454000n {vdd} 15.564000n {vdd} 15.574000n 0 15.845000n 0 15.855000n {vdd} 15.965000n {vdd} 15.975000n 0 16.246000n 0 16.256000n {vdd} 16.366000n {vdd} 16.376000n 0 16.647000n 0 16.657000n {vdd} 16.767000n {vdd} 16.777000n 0 17.048000n 0 17.058000n {vdd} 17.168000n {vdd} 17.178000n 0 17.449000n 0 17.459000n {vdd} 17.569000n {vdd} 17.579000n 0 17.850000n 0 17.860000n {vdd} 17.970000n {vdd} 17.980000n 0 18.251000n 0 18.261000n {vdd} 18.371000n {vdd} 18.381000n 0 18.652000n 0 18.662000n {vdd} 18.772000n {vdd} 18.782000n 0 19.053000n 0 19.063000n {vdd} 19.173000n {vdd} 19.183000n 0 19.454000n 0 19.464000n {vdd} 19.574000n {vdd} 19.584000n 0 19.855000n 0 19.865000n {vdd} 19.975000n {vdd} 19.985000n 0 20.256000n 0 20.266000n {vdd} 20.376000n {vdd} 20.386000n 0 20.657000n 0 20.667000n {vdd} 20.777000n {vdd} 20.787000n 0 21.058000n 0 21.068000n {vdd} 21.178000n {vdd} 21.188000n 0 21.459000n 0 21.469000n {vdd} 21.579000n {vdd} 21.589000n 0 21.860000n 0 21.870000n {vdd} 21.980000n {vdd} 21.990000n 0 22.185000n 0 22.195000n {vdd} 22.305000n {vdd} 22.315000n 0 22.584000n 0 22.594000n {vdd} 22.704000n {vdd} 22.714000n 0 22.983000n 0 22.993000n {vdd} 23.103000n {vdd} 23.113000n 0 23.382000n 0 23.392000n {vdd} 23.502000n {vdd} 23.512000n 0 23.781000n 0 23.791000n {vdd} 23.901000n {vdd} 23.911000n 0 24.180000n 0 24.190000n {vdd} 24.300000n {vdd} 24.310000n 0 24.579000n 0 24.589000n {vdd} 24.699000n {vdd} 24.709000n 0 24.978000n 0 24.988000n {vdd} 25.098000n {vdd} 25.108000n 0 25.377000n 0 25.387000n {vdd} 25.497000n {vdd} 25.507000n 0 25.776000n 0 25.786000n {vdd} 25.896000n {vdd} 25.906000n 0 26.175000n 0 26.185000n {vdd} 26.295000n {vdd} 26.305000n 0 26.574000n 0 26.584000n {vdd} 26.694000n {vdd} 26.704000n 0 26.973000n 0 26.983000n {vdd} 27.093000n {vdd} 27.103000n 0 27.372000n 0 27.382000n {vdd} 27.492000n {vdd} 27.502000n 0 27.771000n 0 27.781000n {vdd} 27.891000n {vdd} 27.901000n 0 28.170000n 0 28.180000n {vdd} 28.290000n {vdd} 28.300000n 0 28.569000n 0 28.579000n {vdd} 28.689000n {vdd} 28.699000n 0 28.968000n 0 28.978000n {vdd} 29.088000n {vdd} 29.098000n 0 29.367000n 0 29.377000n {vdd} 29.487000n {vdd} 29.497000n 0 29.766000n 0 29.776000n {vdd} 29.886000n {vdd} 29.896000n 0 30.165000n 0 30.175000n {vdd} 30.285000n {vdd} 30.295000n 0 30.564000n 0 30.574000n {vdd} 30.684000n {vdd} 30.694000n 0 30.963000n 0 30.973000n {vdd} 31.083000n {vdd} 31.093000n 0 31.362000n 0 31.372000n {vdd} 31.482000n {vdd} 31.492000n 0 31.761000n 0 31.771000n {vdd} 31.881000n {vdd} 31.891000n 0 32.160000n 0 32.170000n {vdd} 32.280000n {vdd} 32.290000n 0 32.559000n 0 32.569000n {vdd} 32.679000n {vdd} 32.689000n 0 32.958000n 0 32.968000n {vdd} 33.078000n {vdd} 33.088000n 0 33.357000n 0 33.367000n {vdd} 33.477000n {vdd} 33.487000n 0 33.756000n 0 33.766000n {vdd} 33.876000n {vdd} 33.886000n 0 34.155000n 0 34.165000n {vdd} 34.275000n {vdd} 34.285000n 0 34.554000n 0 34.564000n {vdd} 34.674000n {vdd} 34.684000n 0 34.953000n 0 34.963000n {vdd} 35.073000n {vdd} 35.083000n 0 35.352000n 0 35.362000n {vdd} 35.472000n {vdd} 35.482000n 0 35.751000n 0 35.761000n {vdd} 35.871000n {vdd} 35.881000n 0 36.150000n 0 36.160000n {vdd} 36.270000n {vdd} 36.280000n 0 36.549000n 0 36.559000n {vdd} 36.669000n {vdd} 36.679000n 0 36.948000n 0 36.958000n {vdd} 37.068000n {vdd} 37.078000n 0 37.347000n 0 37.357000n {vdd} 37.467000n {vdd} 37.477000n 0 37.746000n 0 37.756000n {vdd} 37.866000n {vdd} 37.876000n 0 38.145000n 0 38.155000n {vdd} 38.265000n {vdd} 38.275000n 0 38.544000n 0 38.554000n {vdd} 38.664000n {vdd} 38.674000n 0 38.943000n 0 38.953000n {vdd} 39.063000n {vdd} 39.073000n 0 39.342000n 0 39.352000n {vdd} 39.462000n {vdd} 39.472000n 0 39.741000n 0 39.751000n {vdd} 39.861000n {vdd} 39.871000n 0 40.140000n 0 40.150000n {vdd} 40.260000n {vdd} 40.270000n 0)
XLW REFG FBG INWIN VDD 0 gc_lockwin
.tran 1p 40.6n uic
.control
run
let sk = vector(101)
let sk[0] = 0
let sk[1] = 0
let sk[2] = 0
let sk[3] = 5
let sk[4] = -5
let sk[5] = 10
let sk[6] = -10
let sk[7] = 100
let sk[8] = -100
let sk[9] = 15
let sk[10] = 16
let sk[11] = 17
let sk[12] = 18
let sk[13] = 19
let sk[14] = 20
let sk[15] = 21
let sk[16] = 22
let sk[17] = 23
let sk[18] = 24
let sk[19] = 25
let sk[20] = 26
let sk[21] = 27
let sk[22] = 28
let sk[23] = 29
let sk[24] = 30
let sk[25] = 31
let sk[26] = 32
let sk[27] = 33
let sk[28] = 34
let sk[29] = 35
let sk[30] = 36
let sk[31] = 37
let sk[32] = 38
let sk[33] = 39
let sk[34] = 40
let sk[35] = 41
let sk[36] = 42
let sk[37] = 43
let sk[38] = 44
let sk[39] = 45
let sk[40] = 46
let sk[41] = 47
let sk[42] = 48
let sk[43] = 49
let sk[44] = 50
let sk[45] = 51
let sk[46] = 52
let sk[47] = 53
let sk[48] = 54
let sk[49] = 55
let sk[50] = 56
let sk[51] = 57
let sk[52] = 58
let sk[53] = 59
let sk[54] = 60
let sk[55] = -15
let sk[56] = -16
let sk[57] = -17
let sk[58] = -18
let sk[59] = -19
let sk[60] = -20
let sk[61] = -21
let sk[62] = -22
let sk[63] = -23
let sk[64] = -24
let sk[65] = -25
let sk[66] = -26
let sk[67] = -27
let sk[68] = -28
let sk[69] = -29
let sk[70] = -30
let sk[71] = -31
let sk[72] = -32
let sk[73] = -33
let sk[74] = -34
let sk[75] = -35
let sk[76] = -36
let sk[77] = -37
let sk[78] = -38
let sk[79] = -39
let sk[80] = -40
let sk[81] = -41
let sk[82] = -42
let sk[83] = -43
let sk[84] = -44
let sk[85] = -45
let sk[86] = -46
let sk[87] = -47
let sk[88] = -48
let sk[89] = -49
let sk[90] = -50
let sk[91] = -51
let sk[92] = -52
let sk[93] = -53
let sk[94] = -54
let sk[95] = -55
let sk[96] = -56
let sk[97] = -57
let sk[98] = -58
let sk[99] = -59
let sk[100] = -60
let acc = vector(101)
let k = 0
while k < 101
  let ts = 2e-10 + k*4e-10 + 280e-12
  meas tran vw find v(inwin) at=$&ts
  if vw > 0.5*v(vdd)[0]
    let acc[k] = 1
  else
    let acc[k] = 0
  end
  let k = k + 1
end
* centre and far points
let ok_centre = acc[2]*acc[3]*acc[4]*acc[5]*acc[6]
let rej_far = (1-acc[7])*(1-acc[8])
let pos = 0
let neg = 0
let k = 0
let run = 1
while k < 46
  if run*acc[9+k] > 0.5
    let pos = sk[9+k]
  else
    let run = 0
  end
  let k = k + 1
end
let k = 0
let run = 1
while k < 46
  if run*acc[9+46+k] > 0.5
    let neg = -sk[9+46+k]
  else
    let run = 0
  end
  let k = k + 1
end
* a side accepted past the sweep end (60 ps) or never from 15 ps reads 60 or 0 and fails the 25..55 ps band
let lockwin_ps = min(pos, neg)
echo lockwin_pos_ps = $&pos
echo lockwin_neg_ps = $&neg
echo lockwin_ps = $&lockwin_ps
echo lockwin_centre_ok = $&ok_centre
echo lockwin_far_reject = $&rej_far
.endc
.end
