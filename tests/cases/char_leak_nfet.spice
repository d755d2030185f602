* ============================================================================
* char_leak_nfet.spice        one off nfet_01v8_lvt 0.42/0.35 as a cell
* ============================================================================
* The junctions take the end-diffusion areas of the extracted xor2_1
* (0.42 x 0.285 um). At zero area the drain junction alone would add about
* 10 fA at VPWR, which the device study keeps out by reading the source.

.subckt char_leak_nfet A VGND VNB VPWR
xmn1 VPWR A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.35
.ends
