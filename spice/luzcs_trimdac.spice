* LUZCS trim DAC: unit mirror array and steering

.subckt luzcs_trimdac VDD VSS IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAIL1 TAIL2 SF1 SF2 IBUF EN ENB

* IREF is the mirror gate: the reference cascode's drain closes the diode loop
xarray IREF DREF D1_BASE D1_B0 D1_B1 D1_B2 D1_B3 D1_B4 D1_B5 D2_BASE D2_B0 D2_B1 D2_B2 D2_B3 D2_B4 D2_B5
+ DSF1 DSF2 DBUF DBIAS DREP VSS luzcs_dac_array

xsteer VDD VSS IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAIL1 TAIL2 SF1 SF2 IBUF
+ DREF D1_BASE D1_B0 D1_B1 D1_B2 D1_B3 D1_B4 D1_B5 D2_BASE D2_B0 D2_B1 D2_B2 D2_B3 D2_B4 D2_B5
+ DSF1 DSF2 DBUF DBIAS DREP EN ENB luzcs_dac_steer

.ends luzcs_trimdac
