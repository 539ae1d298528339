* wespulse-doubler analog top
.subckt pulser I1 I2 I3 S1 S2 S3 OUT VREF DIV_RST CMP_CLK CMP_EN CMP_AZ CMP_OUT VDD VDD_LV VSS

* decode and level shift
Xdecode I1 I2 I3 S1 S2 S3 REQ_S_LV REQ_D_LV REQ_G_LV VDD_LV VSS decode
Xls_s REQ_S_LV REQ_S REQ_SB VDD_LV VDD VSS ls_hv
Xls_d REQ_D_LV REQ_D REQ_DB VDD_LV VDD VSS ls_hv
Xls_g REQ_G_LV REQ_G REQ_GB VDD_LV VDD VSS ls_hv

* break-before-make and gate buffers
Xnov REQ_S REQ_D REQ_G OUT G1 G2B GPAB SETON SETOFF G3 G4 VDD VSS nov

* high-voltage core
Xboot OUT CB G1 G2B GPAB GPB SETON VDD VSS boot
Xfls OUT CB SETON SETOFF GPB GPBB VDD VSS fls
Xostack OUT G3 G4 VDD VSS ostack
COUT OUT VSS 0.15p $ estimate: OUT wiring and pad

* test channel
Xtdiv OUT TAP VREF REFS DIV_RST VDD_LV VSS tdiv
Xcmp TAP REFS CMP_CLK CMP_EN CMP_AZ CMP_OUT VDD_LV VSS cmp
.ends
