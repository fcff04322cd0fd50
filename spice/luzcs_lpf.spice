* LUZCS top level: biquad, trim DAC, capacitors and output buffer

.subckt luzcs_lpf VDD VSS IN OUT IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XDAC VDD VSS IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAIL1 TAIL2 SF1 SF2 IBUF luzcs_trimdac

* biquad
XOTA1 VDD VSS IN VO V1 TAIL1 SF1 luzcs_ota
XOTA2 VDD VSS V1 VO VO TAIL2 SF2 luzcs_ota
XCAPS V1 VO VSS luzcs_caps

* output buffer in unity gain
XBUF VDD VSS VO OUT OUT IBUF luzcs_buffer

* estimated wire loads between the blocks
CWV1 V1 VSS 30f
CWVO VO VSS 40f
CWTAIL1 TAIL1 VSS 10f
CWTAIL2 TAIL2 VSS 10f
CWIBUF IBUF VSS 15f
.ends luzcs_lpf
