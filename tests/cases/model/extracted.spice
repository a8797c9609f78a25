* extracted.spice -- a cut-down extracted core for the model bench's reader
.subckt core VDD VSS Y FO ICC IS IMA IMB IAA IAB IFA IFB IO
X616 x VSS sky130_fd_pr__cap_mim_m3_1 l=44.05 w=44.05
Cw0 x VSS 8e-14
Cw1 X IS 2e-14
Cw2 Y VSS 3e-14
Cw3 FO VDD 1e-14
Cw4 Y FO 5e-14
Cw5 IAA VSS 9e-14
.ends
.subckt bias VDD VSS
C1 x VSS 1e-12
.ends
