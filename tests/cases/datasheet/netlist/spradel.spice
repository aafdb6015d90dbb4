* Small top level
.subckt spradel VDD VSS VINP VINN VREFP VREFN CLK RST_N DOUT1 DOUT0
XCAP VCM VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XBIAS VDD VSS VBP bias
XI1 VDD VSS VINP VINN integ1
XOTA1 VDD VSS SUMP SUMN ota1
XINV A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_2
Cw_vcm VCM VSS 20f
.ends spradel
