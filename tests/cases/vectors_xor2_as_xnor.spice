* ============================================================================
* vectors_xor2_as_xnor.spice  xor2_1 whose X carries XNOR
* ============================================================================

* Ports are reordered and continued so that the deck must follow this line.
.subckt slidx_ntv__xor2_1 X A B
+ VGND VNB VPB VPWR

* nand2 (A, B) to nab
xmn1 nab A na VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn2 na B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp1 nab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp2 nab B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* oai21 ((A | B) & nab) straight to X
xmn3 X A nx VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn4 X B nx VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn5 nx nab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp3 px A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp4 X B px VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp5 X nab VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* inverter left on an internal node
xmn6 xo X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp6 xo X VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
