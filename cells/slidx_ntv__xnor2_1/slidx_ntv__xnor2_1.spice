* ============================================================================
* slidx_ntv__xnor2_1.spice    two-input XNOR, drive 1, schematic
* ============================================================================

.subckt slidx_ntv__xnor2_1 A B VGND VNB VPB VPWR Y

* nor2 (A, B) to nob
xmn1 nob A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn2 nob B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp1 pa A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp2 nob B pa VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* aoi21 ((A & B) | nob) to xo
xmn3 xo A nx VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn4 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn5 xo nob VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp3 px A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp4 px B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp5 xo nob px VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* output inverter
xmn6 Y xo VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp6 Y xo VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
